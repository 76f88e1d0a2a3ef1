# alyon-tank datasheet (first cut, schematic)

Status: first cut of every block, simulated on the schematic at the five
corners of the specification. Figures come from the sign-off run named in
the README's results table; rows not met stand in signoff/pending. Nothing
here is extracted yet.

## What it is
A complementary cross-coupled LC VCO, 2.2-2.6 GHz in four bands, with a
single-terminal linearized varactor network after the thesis "A Study on
High-Functionality High-Frequency Voltage-Controlled Oscillators for
Wireless Communications", chapter 3 (in Japanese; cited by its English
title "High Frequency and High Performance Voltage Controlled Oscillator
for Wireless Communications").

## What changed from the source technique, and why
- Supply 1.8 V instead of 4 V: no room for a chain of pMOS level shifters,
  so the segment offsets come from a ground-referred res_high_po ladder
  carrying a mirrored copy of the reference current (1.0 mA, x20).
- Junction varactors become four inversion-mode nfet_01v8_lvt segments in
  isolated p-wells over deep n-well, source, drain and well on their tap;
  gates biased from vctrl through res_high_po and AC-coupled to the tank
  through cap_mim_m3_1.
- The lowest segment sits on tap 0 (vss) and is the largest: in this kit
  an off segment's C(V) falls into accumulation below about -0.6 to -0.8 V
  of V_GB, and only a large segment turning on at the bottom of the range
  keeps dC/dVctrl positive at low Vctrl (design review R1, second review
  case 3).
- The core's PMOS pair is AC-coupled and biased at 0.4 of the tank's
  common mode, so the tail keeps its headroom at 1.71 V and -20 C.

## Pins
| pin | function |
|---|---|
| vdd, vss | supply 1.71-1.89 V |
| vctrl | control, 0.2-1.5 V; no DC current (gates through res_high_po) |
| iref | reference input: a 50 uA sink to vss, the same at every corner (an input requirement); the pin sits a pfet Vsg below vdd, 0.44 V at ss_cold, 0.61 V at tt (operating point of tail_mirror alone, scratch run of 2026-12-23), so the sink must comply down to 0.4 V |
| en | CMOS level; 0 stops the tail and the buffers, holds clk_p and clk_n low; the reference and the ladder leg stay on |
| b1, b0 | band code, CMOS levels; 00 highest band, 11 lowest |
| clk_p, clk_n | clock outputs, each into 2 x sky130_fd_sc_hd__clkinv_4 and 20 fF |

## Settling
The frequency is taken only once settled (three 20-cycle windows spaced by
the slowest bias time constant, agreeing within 1e-4 with the projected
drift within 1e-4). The slowest node that moves when the oscillation starts
is a varactor gate: R_g (C_c + C_gate) is 8-11 ns over the corners; the
benches state 12 ns. The ladder taps settle in a few ns at 1.0 mA, the tail
gate node in about 5 ns, the core's PMOS gate bias in about 4.4 ns, the
buffer's self-bias in about 5 ns; the bank's off nodes follow the tank's
common mode with no settling. The ladder leg's gate filter (about 1.8 us)
settles once at power-up; the leg stays on with en = 0.

## Figures
See the README's results table (the sign-off run it names) and
signoff/pending for the rows not met, each with its figure.
