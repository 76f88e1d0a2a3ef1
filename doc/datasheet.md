# alyon-tank datasheet

Status: vco_core and var_net are drawn in Magic, checked (DRC, LVS with
netgen) and simulated from their extraction with every capacitor;
tail_mirror, band_bank and clk_buf are schematic, and the inductor is an
ideal 2 nH with Q 12. Figures come from the sign-off run named in the
README's results table; rows not met stand in signoff/pending.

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

## Control pin
vctrl drives only the varactor gates, through res_high_po, and draws no DC
current. Its small-signal admittance is that of a capacitance with a small
conductance: bench cin prints the capacitance at 1 MHz, least and greatest
over Vctrl 0.3 to 1.4 V in bands 00 and 11 (cin.cin_min_pf, cin.cin_max_pf,
in the README's results table). The loop filter sees it in parallel with
its last capacitor. The benches startup, duty and pushing drive vctrl
through that last section, r3 = 500 ohm and c3 = 20 pF from an ideal
source; the tune sweep holds vctrl stiff, as the locked loop's filter
capacitor does.

## Supply current
Enabled: about 4.5 mA of tail current, 1.0 mA in the ladder, the reference
and the clock buffers (row supply_current, tt). With en = 0 the tail and
buffers stop; the reference (50 uA in, 0.2 mA copies) and the ladder leg
(1.0 mA) stay on so the taps need no precharge: bench idd prints that
standby current (idd.idd_off_ma, in the README's results table).

## Layout
| block | area | extracted wiring capacitance |
|---|---|---|
| vco_core | 60.7 x 51.2 um, 3110 um2 | 160.7 fF in all; 55.0 fF on each tank node, 65.7 fF on tail, 29.5 fF on each PMOS gate |
| var_net | 251.8 x 113.5 um, 28570 um2 | 2506 fF in all, most of it well and deep n-well to vss and vdd; 71.6 fF on each tank node, 38.5 fF on vctrl |

From `make layout` on commit 5abaae7: the area is the gds's bounding box
(klayout), the capacitance the sum of the capacitors of Magic's
extraction that are not devices (build/extracted/*.spice). The drawn
blocks' plots: layout_vco_core.png, layout_var_net.png.

## Settling
The frequency is taken only once settled (three 20-cycle windows spaced by
the slowest bias time constant, agreeing within 1e-4 with the projected
drift within 1e-4). The slowest node that moves when the oscillation starts
is a varactor gate: R_g (C_c + C_gate) is 8-11 ns over the corners; the
tune bench states 12 ns. Where vctrl comes through the filter section
(startup, duty, pushing), r3 times c3 and the pin's capacitance, with the
gate resistors behind it, settles in about 27 ns; those benches state
30 ns. The ladder taps settle in a few ns at 1.0 mA, the tail
gate node in about 5 ns, the core's PMOS gate bias in about 4.4 ns, the
buffer's self-bias in about 5 ns; the bank's off nodes follow the tank's
common mode with no settling. The ladder leg's gate filter (about 1.8 us)
settles once at power-up; the leg stays on with en = 0.

## Figures
See the README's results table (the sign-off run it names) and
signoff/pending for the rows not met, each with its figure.
