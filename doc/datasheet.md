# alyon-tank datasheet

A 2.2-2.6 GHz LC voltage-controlled oscillator IP on SKY130 for the clock
PLL of an inference accelerator: four bands from two band bits, and within
each band one high-impedance control pin whose tuning gain Kvco stays
within a factor of 2.2 at every corner. Supply 1.71-1.89 V, -20 to 100 C,
no trim: every figure is untrimmed.

Status: vco_core and var_net are drawn in Magic and every figure below was
simulated with them extracted (capacitance only); tail_mirror, band_bank
and clk_buf are schematic, and the inductor is a lumped 2 nH with Q 12.
The tables Figures per corner and Modes, the start-up and pushing per run
and the controller's figures come from the clean-clone CI run of commit
2206f61 (`.ci/run`, 2026-12-25; verdict SIGNOFF PASS for vco_core,
var_net and the whole oscillator, 30.1 minutes and 227.9 CPU-minutes on
8 cores), the circuit with power-down. Unless a figure names another
run, the other sections (the vctrl pin's table, tuning per band, the PLL
page's Kvco and lock window, phase noise, settling, the model's
parameters, the plots) come from the clean-clone CI run of commit
4e60b6a, before power-down: the rows both runs hold moved by at most
0.1% (f_low 2.1678 to 2.1679 GHz, f_high 2.6711 to 2.6712 GHz, overlap
12.33 to 12.40 MHz, Kvco ratio 1.8564 to 1.8572, vctrl pin 26.81 pF both,
phase noise -109.85 and -109.86 dBc/Hz), except start-up (Figures per
corner) and the duty mismatch samples, which drew anew. Figures that name commit 3c6277e are from the circuit before the
gate resistors were halved; the same rows on the all-schematic netlist
are in the README of commit dc05785.
Targets not met stand in signoff/pending.

## What it is
A complementary cross-coupled LC VCO with a single-terminal linearized
varactor network, after the doctoral thesis "High Frequency and High
Performance Voltage Controlled Oscillator for Wireless Communications"
(Waseda University, 2008; in Japanese, its Japanese title in translation
"A Study on High-Functionality High-Frequency Voltage-Controlled
Oscillators for Wireless Communications"), chapter 3, "Linearization of a
VCO IC in SiGe BiCMOS", section 3-4-2. Parallel varactor segments meet
the one control voltage at staggered offsets, so that their C(V) slopes
add into a nearly straight sum. Here four inversion-mode nfet_01v8_lvt
segments turn on at the taps of a ground-referred resistor ladder.
Frequency falls as Vctrl rises.

## Block diagram

```
              vdd
               |
   iref --> [tail_mirror] <-- en, pd  (50 uA sink in; I_tail 4.5 mA, I_lad 1.0 mA out)
              |tail    |ltop
              v        v
         [vco_core]  [var_net] <-- vctrl (gates via res_high_po, no DC current)
          outp/outn ==== outp/outn ==== [band_bank] <-- b0 b1
              |                 |
           L 2 nH, Q 12 (lumped, between outp and outn)
              |                 |
          [clk_buf] <-- en, pd --> clk_p, clk_n  (each into 2 x sky130_fd_sc_hd__clkinv_4)
```

Top cell `alyon_vco`, ports `vdd vss vctrl iref en b0 b1 clk_p clk_n pd`.

| block | function | drawn |
|---|---|---|
| vco_core | nfet_01v8_lvt and pfet_01v8 cross-coupled pairs; PMOS gates AC-coupled, biased at 0.4 of the tank common mode | yes |
| var_net | four varactor segments, each pair in its own isolated p-well over deep n-well; res_high_po ladder with bypassed taps | yes |
| tail_mirror | PMOS mirror from iref: tail leg (switched by en), ladder leg (on in standby, gate filtered, bypassed while waking); pd turns the reference and both legs off | no |
| band_bank | 2-bit binary cap_mim_m3_1 bank switched by nfet_01v8 | no |
| clk_buf | two channels: MIM coupling, self-biased inverter, three tapered inverters; on while en is high and pd low | no |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | supply 1.71-1.89 V |
| vctrl | analog in | control, 0.2-1.5 V; frequency specified over 0.3-1.4 V, Kvco over 0.5-1.2 V; reaches only MOS gates, through res_high_po (below) |
| iref | analog in | reference input: a 50 uA sink to vss, the same at every corner (an input requirement); the pin sits a pfet Vsg and the input switch's drop below vdd (bench idd, iref_pin_v, CI run of commit 2206f61): 0.600 V at tt, 0.431 at ss_cold, 0.592 at ss_hot, 0.644 at ff_cold, 0.807 at ff_hot, so the sink must comply down to 0.4 V; released in power-down (Modes) |
| en | in | CMOS level; 0 stops the tail and the buffers and holds clk_p and clk_n low; the reference and the ladder leg stay on (standby) |
| b1, b0 | in | band code, CMOS levels; 00 the highest band, 11 the lowest |
| pd | in | CMOS level; 1 powers down whatever en is: reference, tail, ladder leg and buffers off, clocks low, leakage only (Modes) |
| clk_p, clk_n | out | clock outputs, each into 2 x sky130_fd_sc_hd__clkinv_4 and 20 fF |

**vctrl.** No DC path: the pin reaches the eight varactor gates only,
each through a res_high_po gate resistor; no bench prints its DC current.
Its small-signal admittance (bench cin: .ac at the operating point with
the tank not oscillating, bands 00 and 11, which agree within 0.0001 pF)
is a capacitance with a small series resistance. Capacitance at 100 kHz,
1 MHz and 10 MHz, conductance G at 1 MHz, and the series resistance
R_s = G / (G^2 + (2 pi f C)^2) at 1 MHz:

| corner | Vctrl V | C 100 kHz pF | C 1 MHz pF | C 10 MHz pF | G 1 MHz uS | R_s 1 MHz ohm |
|---|---|---|---|---|---|---|
| tt | 0.3 | 19.52 | 19.51 | 18.22 | 3.19 | 212 |
| tt | 0.5 | 21.02 | 21.00 | 19.45 | 3.68 | 211 |
| tt | 0.8 | 22.55 | 22.53 | 20.60 | 4.27 | 213 |
| tt | 1.1 | 24.10 | 24.07 | 21.69 | 4.93 | 215 |
| tt | 1.4 | 25.63 | 25.59 | 22.59 | 5.74 | 222 |
| ss_cold | 0.3 | 20.63 | 20.61 | 18.78 | 3.97 | 236 |
| ss_cold | 0.5 | 22.15 | 22.13 | 20.00 | 4.49 | 232 |
| ss_cold | 0.8 | 23.82 | 23.79 | 21.14 | 5.23 | 234 |
| ss_cold | 1.1 | 24.94 | 24.90 | 21.88 | 5.76 | 235 |
| ss_cold | 1.4 | 26.86 | 26.81 | 22.93 | 6.86 | 241 |
| ss_hot | 0.3 | 21.65 | 21.62 | 19.39 | 4.56 | 247 |
| ss_hot | 0.5 | 22.64 | 22.61 | 20.13 | 4.94 | 245 |
| ss_hot | 0.8 | 23.88 | 23.84 | 20.95 | 5.52 | 246 |
| ss_hot | 1.1 | 25.09 | 25.05 | 21.70 | 6.13 | 247 |
| ss_hot | 1.4 | 26.56 | 26.50 | 22.47 | 7.01 | 252 |
| ff_cold | 0.3 | 17.69 | 17.69 | 16.96 | 2.24 | 181 |
| ff_cold | 0.5 | 19.62 | 19.61 | 18.64 | 2.75 | 181 |
| ff_cold | 0.8 | 21.41 | 21.40 | 20.13 | 3.31 | 183 |
| ff_cold | 1.1 | 23.41 | 23.39 | 21.65 | 4.04 | 187 |
| ff_cold | 1.4 | 24.62 | 24.60 | 22.44 | 4.62 | 193 |
| ff_hot | 0.3 | 18.70 | 18.69 | 17.76 | 2.63 | 190 |
| ff_hot | 0.5 | 20.01 | 20.00 | 18.87 | 3.01 | 191 |
| ff_hot | 0.8 | 21.65 | 21.63 | 20.19 | 3.56 | 192 |
| ff_hot | 1.1 | 23.31 | 23.29 | 21.41 | 4.22 | 197 |
| ff_hot | 1.4 | 24.38 | 24.35 | 22.09 | 4.73 | 202 |

At 1 MHz over Vctrl 0.3-1.4 V the pin holds 17.7 pF (ff_cold, 0.3 V) to
26.8 pF (ss_cold, 1.4 V), and 19.5 to 25.6 pF at tt; at 10 MHz, 17.0 to
22.9 pF, as the gate resistors isolate the gates. The stretch target of
15 pF is missed (signoff/pending). The capacitance with the tank
oscillating (large-signal) was not measured. Every point, at 0.05 V
steps:

![vctrl pin admittance at 1 MHz, CI run of commit 4e60b6a](vctrl_pin.png)

**Supply current.** Enabled: 7.18 mA at 1.8 V, 27 C, tt, band 00 (7.11,
7.05 and 7.00 mA in bands 01, 10 and 11; bench idd): about 4.5 mA of
tail current, 1.0 mA in the ladder, 0.45 mA in the reference and its
copies, and the rest in the clock buffers and the enable and band
drivers (no bench splits it). Standby and power-down: Modes.

## Modes

| mode | pd | en | on | clk_p, clk_n | iref pin |
|---|---|---|---|---|---|
| active | 0 | 1 | everything | running | a pfet Vsg below vdd (Pins) |
| standby | 0 | 0 | reference and ladder leg; tail and buffers off | low | as active |
| power-down | 1 | any | nothing: leakage | low | released |

Supply current from vdd in each mode (bench idd, from transients; active
is the worst band, band 00, at Vctrl 0.8 V; power-down the larger of en
low and en high, with the 50 uA sink left on):

| mode | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| active, mA | 7.185 | 6.715 | 7.102 | 7.327 | 7.723 |
| standby, mA | 1.446 | 1.389 | 1.445 | 1.458 | 1.523 |
| power-down, uA | 0.017 | 0.0002 | 0.110 | 0.016 | 6.49 |

Power-down is held to 1 uA at tt (row pd_current_tt) and to 20 uA at
every corner (row pd_current, the architecture's leakage budget). At
ff_hot most of it is the off logic's leakage: the enable buffer and the
clock buffers' last stages; en high draws 6.04 uA there, en low 6.49.
The supply current of the active row above is the specification's only at
tt; the other corners are for the PLL's power budget.

**In power-down** pd pulls the mirror gate pb to vdd (tail, ladder leg,
reference and its dummy off), cuts the input mirror's sources and holds
its nfet mirror's gate at vss; clk_buf's self-biased stages are off and
both clocks low, whatever en is. The taps fall to vss through the ladder
(at most 0.0005 mV, bench wake), the tank and tail sit at vss, the bank's
switch gates follow b1 b0 as in any mode. The iref pin is released: with
the PLL's sink still on it falls to vss (0.35 mV at ff_hot, bench idd);
with the sink off it floats, fed by no more than the off input switch's
leakage. With vctrl held at 1.89 V and pd high at ff_hot (operating point,
en low and high, scratch run of 2026-12-25 on the idd deck), all 490 nodes
of the netlist lie between 0 and 1.89 V, so no device sees more than
1.89 V, under the kit's 1.95 V.

**Transitions** (figures from the CI run named under Status unless
marked):

| transition | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| en rising in standby to 90% amplitude, ns | 6.86 | 8.69 | 8.81 | 5.76 | 6.25 | startup |
| pd falling, en low, to every ladder tap within 5 mV (0.1% of frequency), us | 0.301 | 0.321 | 0.392 | 0.246 | 0.307 | wake |
| pd falling to the wake bypass let go (its gate under 1.0 V), us | 2.14 | 2.37 | 2.53 | 1.78 | 1.89 | wake |
| pd and en together to the frequency within 0.1% of a start from standby, us | 0.246 | 0.236 | 0.313 | 0.199 | 0.270 | make wake-osc |
| en 300 ns after pd to the frequency within 0.1%, ns after en | 19.2 | 23.3 | 31.6 | 14.0 | 16.9 | make wake-osc |

The make wake-osc figures are scratch `signoff sim` runs of 2026-12-25
with the deck of commit aed4e71 on the circuit of commit 4fde102
(before the tail switch's driver change, which delays the start by about
0.4 ns; band 00, Vctrl 0.8 V, the 50 uA sink compliant to
0.1 V); they are not in CI. The controller waits 1.5 us after pd falls
before it raises en (Controller and flow). Entering power-down was not timed: the controller
lowers en a reference cycle before it raises pd.

**The wake.** With pd high the ladder leg's gate filter node (200 kohm,
11 pF, a 2.2 us pole) sits at vdd; a switch across the 200 kohm holds
lg on r while its gate wk decays through 1 Mohm into pd (about 3.6 us),
and lets go once pb has settled. Without it the wake took 17.0 us at
ss_cold and 17.6 us at ss_hot (scratch wake bench with the resistor
shorted, 2026-12-25);
the bypass's resistor against the wake is swept in the failure notes
("Wake: the bypass must hold until pb has settled"): at ff_hot, the
corner that needs the longest hold, half of it already wakes in 2.0 us. A
planted slip with that resistor a tenth of its size wakes in 11.0 to
17.2 us and fails the wake_time row (fault wake_bypass_short). At
power-up with pd low the bypass does not act, since wk charges only while
pd is high.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71-1.89 V |
| temperature | -20 to 100 C |
| reference | 50 uA sink at iref, complying down to 0.4 V |
| control | vctrl 0.2-1.5 V from the loop filter; coverage 0.3-1.4 V; Kvco 0.5-1.2 V |
| inductor | 2 nH differential, series R 2.51 ohm (Q 12 at 2.4 GHz), between outp and outn |
| clock load | per output 2 x sky130_fd_sc_hd__clkinv_4 and 20 fF of wire |
| undrawn joins | 30 fF on each tank node, 20 fF on tail (estimates in the top cell) |
| logic inputs | en, b0, b1, pd from kit cells (sky130_fd_sc_hd__inv_1 in every bench) |

Corners of every row unless a row names fewer:

| corner | process | supply | temp | res, cap |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -20 C | high |
| ss_hot | ss | 1.71 V | 100 C | high |
| ff_cold | ff | 1.89 V | -20 C | low |
| ff_hot | ff | 1.89 V | 100 C | low |

Four crossings outside these corners (slow and cold at 1.89 V, fast and
hot at 1.71 V, and passives against transistors) ran each block's
shortest bench once, outside CI, on commit fd167cd: every row met, and
the tune sweep at the two crossings it ran (ss_cold_hv, ff_hot_lv) gave
f_low 2.026 and 2.168 GHz, f_high 2.675 and 2.806 GHz, overlap 28.4 and
46.9 MHz, Kvco ratio 1.316 and 1.896 (the document "Crossings outside the
specification's corners"). Not run at the crossings: pushing, pnoise, cin,
and the tune sweep at the other two.

## Figures per corner

Source: "extracted" is vco_core and var_net from their extraction with
tail_mirror, band_bank and clk_buf from their schematics (signoff names
such a netlist "schematic" in its table, for its schematic blocks); cv
simulates the extracted var_net alone. Each row is the worst over the
bands and points its bench runs at that corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| coverage, low edge: f_low GHz, Vctrl 0.3-1.4 V | at most 2.20 | 2.0869 | 2.0267 | 2.0268 | 2.1554 | 2.1679 | extracted | met |
| coverage, high edge: f_high GHz | at least 2.60 | 2.7384 | 2.6994 | 2.6712 | 2.8025 | 2.8054 | extracted | met |
| least overlap of adjacent bands, MHz | at least 0 | 47.3 | 39.3 | 12.4 | 72.1 | 45.6 | extracted | met |
| Kvco max/min over 0.5-1.2 V, worst band | at most 2.2 | 1.279 | 1.317 | 1.254 | 1.857 | 1.755 | extracted | met |
| start-up, enable to 90% amplitude, ns (bands 00, 11 at 0.3, 1.4 V) | at most 100 | 6.86 | 8.69 | 8.81 | 5.76 | 6.25 | extracted | met |
| buffer duty cycle at 2.4 GHz, % | 45 to 55 | 49.63 | 49.78 | 49.06 | 50.15 | 49.76 | extracted | met |
| duty cycle, 10 fixed-seed mismatch samples, % | 45 to 55 | 48.69 to 49.81 | | | | | extracted | met |
| pushing \|df/dVDD\| at Vctrl 0.8 V, worst band, MHz/V | at most 60 | 15.6 | 39.2 | 15.7 | 17.5 | 0.7 | extracted | met |
| supply current, mA | at most 9 | 7.18 |  |  |  |  | extracted | met |
| supply current in power-down, uA (project rows) | at most 1 at tt, 20 at every corner | 0.017 | 0.0002 | 0.110 | 0.016 | 6.49 | extracted | met |
| wake: pd falling to every tap within 5 mV, en low, us (project row) | at most 1.0 | 0.301 | 0.321 | 0.392 | 0.246 | 0.307 | extracted | met |
| highest ladder tap in power-down, mV (project row) | at most 10 | 0.00004 | 0.00002 | 0.0005 | 0.00006 | 0.0004 | extracted | met |
| model frequency against the transistors, %, fitted in the run | at most 1.0 | 0.0022 | 0.0020 | 0.0008 | 0.0031 | 0.0007 | model against extracted | met |
| the same, committed parameter file, % | at most 1.0 | 0.0030 | 0.0061 | 0.0035 | 0.0030 | 0.0017 | model against extracted | met |
| model's Kvco max/min, 5 mV grid, worst band | at most 2.2 | 1.313 |  |  |  |  | model | met |
| model cases with their answers, failed (project row) | 0 | 0 (every corner's parameters) | | | | | model | met |
| model lint, verilator -Wall, warnings (project row) | 0 | 0 | | | | | model | met |
| controller bench around the model, failed checks | 0 | 0 (every corner's parameters) | | | | | model and RTL | met |
| controller reset test, unknown outputs | 0 | 0 | | | | | RTL | met |
| controller flow: routing violations | 0 | 0 | | | | | OpenROAD | met |
| controller flow: slew, capacitance, fanout violations, each corner (project rows) | 0 | 0, 0, 0 slow; 0, 0, 0 fast | | | | | OpenROAD | met |
| controller worst slack, slow and fast Liberty, 5% derate, ns | at least 0 | 0.627 slow, 0.157 fast | | | | | OpenROAD | met |
| Kvco max/min, typical (stretch) | at most 1.6 | 1.279 |  |  |  |  | extracted | met |
| phase noise at 1 MHz from 2.4 GHz, dBc/Hz, estimate (stretch) | at most -115 | -111.9 | -113.6 | -113.2 | -110.6 | -109.9 | extracted, estimate | missed |
| least dC/dVctrl over 0.2-1.5 V, fF/V (review R1) | above 0 | 239.2 | 15.2 | 342.4 | 112.8 | 140.4 | var_net extracted | met |
| tail Vsd while oscillating, V (review R3) | at least 0.2 |  | 0.357 |  |  |  | extracted | met |
| least tank amplitude per side, V (review R5) | at least 0.3 | 0.595 | 0.598 | 0.552 | 0.615 | 0.535 | extracted | met |
| core net negative conductance, mS (review R6) | at least 13.5 |  |  | 15.22 |  | 14.93 | extracted | met |
| highest band-switch node voltage, V (second review, case 1) | at most 1.95 | 1.819 | 1.732 | 1.734 | 1.904 | 1.904 | extracted | met |
| band bank: step of bit 1 over that of bit 0 at 2.4 GHz | 1.94 to 2.06 | 2.000 | 1.994 | 1.994 | 2.007 | 2.007 | band_bank schematic | met |
| vctrl pin capacitance at 1 MHz, greatest, pF (stretch) | at most 15 | 25.6 | 26.8 | 26.5 | 24.6 | 24.4 | extracted | missed |

The controller's and the model's rows have no corner of their own (the
bench runs every corner's parameter file, the flow its slow and fast
Liberty) and are listed under tt. The mismatch samples drew anew when
power-down added instances (each instance draws in turn), so their spread
moved from 48.87-50.63 % (CI run of commit 4e60b6a) to 49.02-51.22 %
(commit c9efe32) and 48.69-49.81 % (this run).

Start-up per run (t90 ns; band 00 at 0.3 and 1.4 V, band 11 at 0.3 and
1.4 V): tt 3.98, 4.61, 6.09, 6.86; ss_cold 5.33, 6.05, 7.79, 8.69; ss_hot 4.84, 5.61, 7.91, 8.81; ff_cold 3.30, 3.88, 5.07, 5.76; ff_hot 3.32, 3.94, 5.49, 6.25. vctrl comes through the loop filter's last section
(500 ohm, 20 pF), and en from a kit inverter; 10 ps steps (failure notes,
"Benches at 10 ps steps"). Since the run of commit 4e60b6a (8.65 ns at
ss_hot) power-down first shortened it (8.39 ns, CI run of commit
c9efe32; not traced), then the tail switch's inverter was driven from
the dummy's driver, which switches it about 0.4 ns later (8.81 ns).

Pushing per band (MHz/V, bands 00, 01, 10, 11): tt 15.6, 12.6, 10.2, 8.0; ss_cold 39.2, 28.2, 21.5, 16.2; ss_hot 15.7, 12.3, 10.0, 7.9; ff_cold 17.5, 13.0, 10.0, 7.5; ff_hot 0.6, 0.5, 0.5, 0.7.

## Tuning per band

Frequency in GHz at Vctrl 0.3 / 0.5 / 1.2 / 1.4 V (tune bench, settled
points on a 50 mV grid):

| band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 00 | 2.738 / 2.688 / 2.512 / 2.477 | 2.699 / 2.656 / 2.483 / 2.438 | 2.671 / 2.635 / 2.487 / 2.447 | 2.802 / 2.736 / 2.544 / 2.520 | 2.805 / 2.748 / 2.574 / 2.551 |
| 01 | 2.541 / 2.500 / 2.354 / 2.325 | 2.490 / 2.454 / 2.313 / 2.276 | 2.462 / 2.433 / 2.313 / 2.280 | 2.617 / 2.562 / 2.400 / 2.380 | 2.614 / 2.567 / 2.422 / 2.403 |
| 10 | 2.378 / 2.343 / 2.221 / 2.196 | 2.320 / 2.290 / 2.173 / 2.141 | 2.294 / 2.270 / 2.170 / 2.143 | 2.460 / 2.414 / 2.276 / 2.259 | 2.454 / 2.414 / 2.292 / 2.276 |
| 11 | 2.244 / 2.213 / 2.108 / 2.087 | 2.180 / 2.154 / 2.054 / 2.027 | 2.155 / 2.135 / 2.050 / 2.027 | 2.331 / 2.290 / 2.170 / 2.155 | 2.322 / 2.287 / 2.182 / 2.168 |

|Kvco| in MHz/V, least and greatest over the 14 intervals of 50 mV in
0.5-1.2 V, and their ratio (the tune post's tables):

| band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 00 | 221.9-283.3 (1.28) | 229.0-277.4 (1.21) | 201.1-225.5 (1.12) | 191.5-355.6 (1.86) | 166.3-291.6 (1.75) |
| 01 | 187.0-231.1 (1.24) | 182.9-225.0 (1.23) | 160.8-186.7 (1.16) | 162.5-293.8 (1.81) | 139.1-239.0 (1.72) |
| 10 | 160.0-192.6 (1.20) | 148.6-187.0 (1.26) | 131.0-158.0 (1.21) | 139.7-247.1 (1.77) | 118.2-199.6 (1.69) |
| 11 | 139.6-164.1 (1.18) | 122.4-161.3 (1.32) | 108.8-136.5 (1.25) | 122.3-212.4 (1.74) | 102.3-170.3 (1.67) |

At the fast corners |Kvco| peaks near 0.5 V (segment 0 alone) and falls
towards 1.2 V; at ss_hot it is flattest. Outside the window it falls:
over 0.3-1.4 V the least |Kvco| on CI's grid is 57.2 MHz/V (ff_cold and
ff_hot, 1.3-1.4 V, a 100 mV step); the 50 mV grid of `make tune` gave
49.5 MHz/V at ff_cold, 1.35-1.40 V, in the run of commit 3c6277e.

![Tuning curves, CI run of commit 4e60b6a](tuning.png)

![Kvco, CI run of commit 4e60b6a](kvco.png)

## Joining a charge-pump PLL

The IP is meant to sit behind a charge pump and a lag-lead-lag filter
whose last section is R3 into C3 at vctrl. What the loop must take, from
the run above:

- **Sign of Kvco, and the pump's polarity.** Frequency falls as Vctrl
  rises in every band and at every corner (the tune bench fails a band
  that does not fall strictly over 0.3-1.4 V): Kvco is negative. When
  the divided clock lags the reference the loop must lower vctrl, so the
  phase detector's UP (reference early) drives the pump's sink and DN its
  source, the opposite of a positive-Kvco oscillator; or swap the
  detector's inputs.

- **Kvco range.** Over 0.5-1.2 V, |Kvco| spans 102.3 MHz/V (band 11,
  ff_hot) to 355.6 MHz/V (band 00, ff_cold), a factor of 3.5 over bands
  and corners; within one band over the corners a factor of 2.08 to 2.14
  (band 00 166.3-355.6, band 11 102.3-212.4); within one band at one
  corner at most 1.86. The loop gain follows Kvco: sized at the geometric
  middle, it moves by up to 1.86 times either way, or by up to 1.46
  times either way if the pump current is set per band code.
- **Lock window.** Adjacent bands overlap over 0.3-1.4 V by at least
  12.3 MHz (ss_hot) but not over 0.5-1.2 V: there the bands leave gaps of
  up to 53.2 MHz at ss_hot (f(band k+1, 0.5 V) below f(band k, 1.2 V) at
  four of the five corners; ff_cold alone overlaps, by 13.2 MHz or more).
  Some frequencies therefore lock only with Vctrl in 0.3-0.5 or 1.2-1.4
  V, where |Kvco| falls to 57.2 MHz/V on CI's grid (49.5 on the 50 mV
  grid of the run of commit 3c6277e); over 0.3-1.4 V the loop must take
  about 50 to 356 MHz/V. The band search should pick the band that puts
  Vctrl nearest the middle of its range. A band chosen at one end of the
  temperature range need not reach the same frequency at the other (band
  10 at 0.3 V gives 2.320 GHz at ss_cold and 2.294 GHz at ss_hot), so the
  band search is repeated after the temperature has moved.
- **Loading of vctrl.** The pin is 17.7 to 26.8 pF at 1 MHz over the
  corners and over Vctrl 0.3-1.4 V (table under Pins), in parallel with
  C3, so the third pole sits at 1/(2 pi R3 (C3 + C_pin)), not at
  1/(2 pi R3 C3), and moves with Vctrl: by 6.1 pF from 0.3 to 1.4 V at
  tt. With the benches' section, R3 = 500 ohm and C3 = 20 pF, the pole
  falls from 15.9 MHz to between 8.4 MHz (17.7 pF) and 6.8 MHz
  (26.8 pF). Size C3 with the pin included, or make C3 large against
  27 pF. Near the pole the pin holds less (17.0 to 22.9 pF at 10 MHz),
  so the 1 MHz figure is the conservative one.
- **No DC current.** The pin reaches only MOS gates, through res_high_po,
  so it adds no DC load to the charge pump; no bench measures its DC
  current (gate leakage).
- **Settling of vctrl.** With vctrl through the filter's last section,
  vctrl and the varactor gates settle after the oscillation starts with
  the time constant given under Settling (the enable step kicks vctrl
  through the varactors; failure notes, "Benches with the loop
  filter").
- **Supply.** Pushing at Vctrl 0.8 V is at most 39.2 MHz/V (ss_cold,
  band 00): supply ripple moves the free-running frequency by up to that
  much, and the loop corrects it only inside its bandwidth.
- **Noise of the control path.** The phase-noise estimate below holds
  vctrl stiff; the filter's own noise through Kvco is the PLL's to add.

## Phase noise (estimate)

Not simulated as phase noise: an estimate at 1 MHz offset, band 01 at
Vctrl 0.8 V (bench pnoise). The tank term is Leeson's with the amplitude
from a transient, an assumed noise factor F = 2 and the inductor's Q of
12 as the tank's (the other losses are not counted, so it is
optimistic); the gate and tap terms are FM from the .noise density at
each varactor gate and ladder tap times Kvco, each bounded from above by
the largest segment's or tap's. Per corner, dBc/Hz:

| term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f0, GHz | 2.435 | 2.391 | 2.385 | 2.484 | 2.498 |
| Kvco at 0.8 V, MHz/V | 202.1 | 185.7 | 165.2 | 231.3 | 222.3 |
| tank (Leeson) | -131.5 | -132.7 | -130.5 | -132.0 | -129.2 |
| varactor gates (FM) | -116.5 | -117.9 | -117.2 | -115.2 | -114.4 |
| ladder taps (FM) | -113.9 | -115.7 | -115.6 | -112.5 | -111.8 |
| sum | -111.9 | -113.6 | -113.2 | -110.6 | -109.9 |

The stretch target of -115 dBc/Hz is missed by 5.1 dB at ff_hot; the tap
and gate terms, not the tank, set it (signoff/pending).

## Start-up

Band 11 at Vctrl 1.4 V, the slowest run at tt and at ss_hot, the slowest
corner:

![Start-up, CI run of commit 4e60b6a](startup.png)

## What changed from the source technique, and why
The source (chapter 3 of the thesis) builds the resonator from four pn
junction varactors in parallel, their cathodes fed from the control pin
through a chain of diode-connected pMOS level shifts, each shifting by
one threshold (about 0.78 V), on a 3.0 V SiGe BiCMOS supply (4.0 V for
the wideband version of chapter 4, which reuses the level shifts). It
reports Kvco from 224 to 341 MHz/V (max/min 1.5) over 5.45-5.95 GHz and
-116 dBc/Hz at 1 MHz (section 3-6).

- **Supply 1.8 V.** A chain of threshold-sized level shifts needs about
  3 V of control range. The offsets come instead from a ground-referred
  res_high_po ladder carrying a mirrored copy of the reference current
  (1.0 mA); every tap stays below 0.9 V (0.89 V at ss_hot for the top
  one), so the mirror's ladder leg keeps its headroom at 1.71 V.
- **MOS segments in isolated p-wells.** Junction varactors become four
  inversion-mode nfet_01v8_lvt segments, each pair in its own isolated
  p-well over deep n-well with source, drain and well on its tap, so
  that a segment turns on where Vctrl exceeds its tap by one threshold.
  The gates are fed from vctrl through res_high_po (no DC current) and
  coupled to the tank through cap_mim_m3_1; each tap is bypassed by
  cap_mim_m3_1.
- **Taps and weights.** The source's segments are alike and evenly
  staggered. Here segment 0 sits on vss (tap 0) and is the largest
  (100 units, coupled at 0.78 of its Cox), segments 1 and 2 are small (4
  and 5 units) and segment 3 is 54 units, on taps of 0.44, 0.54 and
  0.76 V at tt. In this kit an off segment's C(V) falls into accumulation
  below about -0.6 to -0.8 V of V_GB, and only a large segment turning
  on at the bottom of the range keeps dC/dVctrl positive at low Vctrl
  (design review R1, second review case 3); the weights were searched
  for coverage at the corners (failure notes, "Coverage: the top edge
  missed at ss_hot", attempt 3). The plan's rule that every off segment
  stay 0.2 V above flat band is withdrawn.
- **Core.** CMOS cross-coupled pairs instead of SiGe HBTs; the PMOS pair
  is AC-coupled and biased at 0.4 of the tank's common mode, so the tail
  keeps its headroom at 1.71 V and -20 C (review R3; failure notes,
  "vco_core: PMOS gate bias at half the common mode"). The core runs at
  4.5 mA with narrower pairs, which puts less fixed capacitance on the
  tank at the same start-up conductance (failure notes, "Coverage",
  attempt 2).
- **Band bank.** Two bits of binary MIM steps, which the source's
  single-band resonator does not have; each off node takes its tank
  node's DC through a resistor across its MIM, so it follows the common
  mode with no settling and keeps the switch under the kit's 1.95 V
  (second review, case 1; failure notes, "Frequency settling"). Switches
  136 and 272 um, trimmed for coverage after extraction.
- **Coupling MIMs turned over.** The top plate sits on the tank, the
  bottom plate on the gate, so the bottom plate's substrate capacitance
  loads the gate divider instead of the tank (failure notes, "Coverage
  after extraction").
- **Ladder at 1.0 mA, on in standby.** 1.0 mA through a fifth of the
  resistance (five equal units in parallel a step, so the tap ratios
  hold) instead of 0.2 mA, so the taps settle several times faster than
  the 55 ns they took at 0.2 mA (failure notes, "Frequency settling";
  today's figure under Settling). The ladder leg has its own mirror leg,
  its gate filtered, and stays on with en = 0, so the taps need no
  precharge (review R7); pd turns it off, and a bypass across its filter
  brings it back in 0.25 to 0.39 us (Modes).
- **Tail mirror.** The 50 uA reference is copied x4 into an 8-unit
  reference, which drives the tail gate with four times the pin's gm
  (its settling under Settling); the tail is 184 units
  (4.5 mA) with a 600 um enable switch in its drain, doubled to hold
  pushing at ss_cold (79 to 42.3 MHz/V; 39.2 since the gate resistors were
  halved); a driven dummy on the tail gate
  cancels the enable kick (failure notes, "tail_mirror").
- **Clock buffer.** Four inverter stages of one p/n ratio with en in the
  first stage's footer, in place of a nand2 enable gate that skewed the
  duty to 55-61% (failure notes, "clk_buf").
- **Inductor.** A lumped 2 nH, Q 12 model outside the drawn core, as the
  specification sets, in place of the source's spiral.

## Settling
The frequency is taken only once settled (three 20-cycle windows spaced
by the slowest bias time constant, agreeing within 1e-4 with the
projected drift within 1e-4). After the oscillation starts or vctrl
steps, the varactor gates follow through R_g (C_c + C_gate), and from
0.8 V, where segment 3 moves ltop, the ladder restores the taps (table,
run D); the tail gate pb is the slowest node of all at ss_hot, and the
tune bench states 12 ns. Where vctrl comes through the filter section
(startup), vctrl and the gates settle together through r3 into c3 and
the pin's capacitance, with the gate resistors behind it; that bench
states 30 ns. duty and pushing hold the section's source stiff for their
first 40 ns, so only the 12 ns nodes are left to settle. The bank's off nodes
follow the tank's common mode with no settling. The ladder leg stays on
with en = 0, so its gate filter settles once, at power-up.

| node | tt | ss_cold | ss_hot | run |
|---|---|---|---|---|
| vctrl and the varactor gates through the filter section (500 ohm, 20 pF) | 26.0 ns | 27.5 ns | | A |
| tail gate pb | 11.1 ns | 11.3 ns | 12.6 ns | B |
| ladder taps | 7.5 ns (tap 1), 7.9 ns (top) | | | B |
| core PMOS gate bias | 2.0 ns | | 2.6 ns | B |
| buffer self-bias | 2.8 ns | 2.2 ns | 2.7 ns | B |
| ladder leg gate filter | 2.1 us (75 kHz) | | | C |
| frequency after a 50 mV vctrl step, below 0.8 V (the gates) | 4.2-6.4 ns | | 4.9-6.6 ns | D |
| the same from 0.8 V (the gates and ltop) | 6.4-9.2 ns | | 8.5-10.3 ns | D |

At ss_hot the tail gate is slower than the 12 ns that the tune bench
states. Blank cells were not run, and no node was run at ff_cold or
ff_hot.

Runs A to C are from before the gate resistors were halved (commit
bd991f1); only the rows of run D include that change. The figures of
runs A to C come from scratch runs of 2026-12-25 on the schematic
netlists of commit 3db226c (vco_core and var_net without their wiring
capacitance), each `ngspice -b DECK` on one thread with the kit's
combined library at the corner; the decks are not committed.

- **A.** The startup bench's stimulus (en at 5 ns, its kick, the filter
  section), band 00, Vctrl 0.8 V, 250 ns in 5 ps steps. The cycle average
  of vctrl and of the gates g0p and g3p after 60 ns is fitted to one
  exponential.
- **B.** The tune bench's stimulus (Vctrl 0.8 V stiff, band 00, kick at
  t = 0). Once the oscillation has settled a small current step goes into
  the node: 4 uA into pb at 80 ns, 10 uA into the PMOS gate gp1 at 150 ns,
  0.2 uA into the buffer's self-bias node at 185 ns, 10 uA into tap 1 at
  80 ns. The cycle average's difference from the same run without the
  step is fitted to one exponential.
- **C.** The operating point at tt, band 00, Vctrl 0.8 V, not oscillating,
  and an .ac of the node's impedance with a current injected there;
  the time constant is 1/(2 pi f) at the 3 dB point. The ladder leg's
  gate gives 200.8 kohm and 10.5 pF. The same run agrees with B on pb
  (440 ohm and 24 pF, 10.6 ns), on the PMOS gate (2.41 kohm and 0.83 pF,
  2.0 ns) and on the taps (7.0 to 7.6 ns).
- **D.** The tune bench as CI runs it (`signoff sim signoff/alyon.toml
  tune --corner tt` and `--corner ss_hot`, extracted core, scratch runs
  of 2026-12-25 on commit a60106d's circuit): the frequency over 10-cycle
  windows through a hold, less the hold's last value, fitted to one
  exponential between 2e-3 and 3e-4 and between 3e-4 and 3e-5, in bands
  00 and 11 at 0.55 to 0.70 V and at 0.90 and 1.20 V.

## Layout

| block | area | extracted wiring capacitance |
|---|---|---|
| vco_core | 60.7 x 51.2 um, 3110 um2 | 160.7 fF in all; 55.0 fF on each tank node, 65.7 fF on tail, 29.5 fF on each PMOS gate |
| var_net | 251.8 x 113.5 um, 28570 um2 | 2510 fF in all, most of it well and deep n-well to vss and vdd; 71.6 fF on each tank node, 42.9 fF on vctrl |

vco_core from `make layout` on commit 5abaae7 (its script is unchanged
since commit 70cf3a9), var_net from `make layout` on commit 4e60b6a (its
script changed at bd991f1, gate resistors halved; scratch run of
2026-12-25): the area is the gds's bounding box, the
capacitance the sum of the capacitors of Magic's extraction that are not
devices.

DRC (the kit's KLayout deck and Magic's full rules) and LVS (netgen) are
checks of signoff's analog configuration of each block, signoff/vco_core.toml
and signoff/var_net.toml. `make test` runs both before the whole
oscillator and stops on a failure. In the clean-clone CI run of commit
4e60b6a both gave SIGNOFF PASS, and the planted layout slip
core_mim_via_missing failed LVS as it should.

![vco_core layout, layout scripts of commit bd991f1](layout_vco_core.png)

![var_net layout, layout scripts of commit bd991f1](layout_var_net.png)

## Model

model/alyon_vco.sv is a real-number SystemVerilog model with the top
cell's ports: `vdd`, `vss`, `vctrl` and `iref` as real inputs (volts, and
amperes for the iref sink), `en`, `b1`, `b0` and `pd` as logic inputs,
`clk_p` and `clk_n` as outputs (the model's port order is vdd vss vctrl
iref en b1 b0 clk_p clk_n pd: connect by name). It synthesises nothing,
at `timescale 1fs/1fs`. Icarus 13 (`iverilog -g2012`) runs it in CI (the
tune bench's model check, the ctrl bench and its model cases); Verilator
lints it clean with `--lint-only -Wall --timing` in CI (ctrl bench, 5.046
here; 5.032 also lints it clean), with one waiver in the source (ZERODLY
around the clock's waits, each at least 1 fs). CI does not run it in
Verilator; Verilator is two-valued, so the unknown clocks below show only
in a four-valued simulator.

    f = 1 / (2 pi sqrt(L C / 2)) + KPUSH_b (vdd - vss - VDD0)
    C(V, b) = C0_b + sum_k DC_bk / (1 + exp(-(V - VON_k) / W_k)),  k = 1..4

L is the 2 nH inductor across the tank and C the capacitance on each side.
Each band b = {b1,b0} has its fixed capacitance C0_b; four logistic steps,
one for each varactor segment, share their turn-on VON_k and width W_k
over the bands and add DC_bk each. Every C0_b and DC_bk is at least zero,
so C rises and f falls monotonically with vctrl. VON_k and W_k are fitted
turn-on points, not the ladder's taps plus a threshold: at ff_hot two of
them nearly coincide. KPUSH_b is the signed pushing of the pushing bench
at Vctrl 0.8 V, applied at every vctrl. With en = 1 and iref at least
IREF_MIN_A (25 uA, half the 50 uA requirement: a model choice, not a
simulated threshold), the envelope 1 - exp(-ln 10 t / T_START_NS) reaches
90% at T_START_NS, the startup bench's t90 at the corner, and the clocks
start there; en = 0 holds both clocks low at once.

The modes, as the model gives them:

| pd | en, b1, b0 | vdd - vss, iref | clk_p, clk_n |
|---|---|---|---|
| 1 | any | any | 0 (power-down; the PLL may remove its sink) |
| x or z | any | any | x |
| 0 | en = 0, all known | in range | 0 (standby) |
| 0 | en = 1, all known | in range | running, from max(en rising, pd falling + T_WAKE_NS) + T_START_NS; x before the wake time is over |
| 0 | any of them x or z | any | x |
| 0 | any | vdd - vss under VDD_MIN_V (1.6 V) or iref under IREF_MIN_A | x |

T_WAKE_NS (1000 ns) is the wake_time row's limit, so a controller that
raises en sooner sees unknown clocks; VDD_MIN_V is a model choice under
the 1.71 V corners. Neither is in the corner files. benches/model_cases.sv
holds a case for each line, and one that no clock edge at enable is
shorter than a quarter period (row model_cases, every corner's file). C_IN_PF states the
vctrl pin's greatest capacitance at 1 MHz (bench cin); the model does not
load its input with it. `freq_hz(vctrl, band, supply)` gives the
frequency as a function, for a bench.

Each corner has a committed parameter file, model/alyon_vco_CORNER.svh,
written by `make model-check` and marked as generated; it is a parameter
list for the instance:

    alyon_vco #(
    `include "alyon_vco_tt.svh"
    ) vco (.vdd(vdd), .vss(vss), .vctrl(vctrl), .iref(iref),
           .en(en), .b1(b1), .b0(b0), .clk_p(clk_p), .clk_n(clk_n), .pd(pd));

compiled with `-I model`. The files of this release were fitted to the
tune, startup, pushing and cin benches of the CI run of commit 4e60b6a
(`meas.model --model-check` on that run's folders, commit 12548cd).
Fitted at tt (C per side, pF; VON and W, V):

| band | C0 | DC_S1 | DC_S2 | DC_S3 | DC_S4 |
|---|---|---|---|---|---|
| 00 | 3.2796 | 0.1422 | 0.2870 | 0.3930 | 0.1068 |
| 01 | 3.8207 | 0.1749 | 0.2509 | 0.4223 | 0.0984 |
| 10 | 4.3734 | 0.2025 | 0.2198 | 0.4466 | 0.0912 |
| 11 | 4.9247 | 0.2340 | 0.1840 | 0.4735 | 0.0835 |
| VON_k | | 0.4216 | 0.5702 | 1.0421 | 1.2793 |
| W_k | | 0.1339 | 0.1762 | 0.1820 | 0.1263 |

Other parameters of the five files:

| corner | VDD0 V | KPUSH MHz/V, bands 00/01/10/11 | T_START_NS | C_IN_PF |
|---|---|---|---|---|
| tt | 1.80 | -15.6 / -12.7 / -10.2 / -8.0 | 6.78 | 25.6 |
| ss_cold | 1.71 | -39.2 / -28.2 / -21.5 / -16.2 | 8.56 | 26.8 |
| ss_hot | 1.71 | -15.8 / -12.3 / -10.0 / -7.9 | 8.65 | 26.5 |
| ff_cold | 1.89 | -17.5 / -13.0 / -10.0 / -7.5 | 5.75 | 24.6 |
| ff_hot | 1.89 | +0.5 / +0.4 / +0.5 / +0.7 | 6.24 | 24.4 |

**The check.** The tune bench's post script (meas.model) fits the model
at its corner to that run's sweep (every point of its grid, all bands:
CI's 19 a band from 0.3 to 1.4 V, or the 26 of `make tune`;
least squares of the relative error in C with non-negative swings), runs
the model in Icarus at every sweep point from 0.3 to 1.4 V in every band,
fit points included, and takes each frequency from 64 periods of clk_p.
It prints model_err_pct, the largest |f_model - f_transistor| /
f_transistor (locked row model_freq, at most 1.0%), the same for the
committed file of the corner, model_committed_err_pct (project row, at
most 1.0% at every corner), and the fitted model's Kvco max/min over 0.5
to 1.2 V on a 5 mV grid from clk_p edges, model_kvco_ratio (project row,
at most 2.2 at tt). In the CI run of commit 4e60b6a (the committed
files it read were those fitted before the gate resistors were halved;
the files fitted in that run, committed since, have its model_err_pct):

| corner | model_err_pct | model_committed_err_pct | model_kvco_ratio (5 mV) | tune kvco_ratio (50 mV) |
|---|---|---|---|---|
| tt | 0.0022 | 0.2717 | 1.312 | 1.277 |
| ss_cold | 0.0020 | 0.3050 | 1.325 | 1.317 |
| ss_hot | 0.0008 | 0.1699 | 1.257 | 1.255 |
| ff_cold | 0.0031 | 0.3653 | 1.995 | 1.856 |
| ff_hot | 0.0006 | 0.1919 | 1.877 | 1.754 |

The 5 mV grid finds |Kvco| extremes between the 50 mV points, so the
model's ratio is the larger; the 2.2 of the specification holds for both.
The model knows only the static curve: it has no phase noise, no
amplitude, no settling of the varactor gates after a vctrl step (see
Settling) and no duty-cycle error, nor the ladder's settling after a
power-up with pd low.

**make model-check.** `make model-check CORNER=ss VDD=1.71 TEMP=-20` (any
CORNER, VDD, TEMP of `make tune`) runs the tune, startup, pushing and cin
benches at that corner, prints the fit's parameters and the model against
the transistors point by point, and writes model/alyon_vco_CORNER.svh
(ss_cold here); at a supply or temperature other than the corner's, the
file goes to build/model/ instead.

## Controller and flow

rtl/alyon_ctrl.sv is the IP's controller, synthesisable, on the PLL's
reference clock clk_ref (100 MHz: 2.4 GHz over an integer divider of 24;
the specification asks for at least 100 MHz), with an active-low
asynchronous reset rst_n.

| port | dir | function |
|---|---|---|
| clk_ref | in | PLL reference, 100 MHz |
| rst_n | in | asynchronous reset, active low |
| en_req | in | enable request, any clock domain |
| sleep_req | in | power-down request, any clock domain |
| band_req[1:0] | in | band request, any clock domain |
| pd, en, b1, b0 | out | to the VCO's pd, en, b1, b0 |
| ready | out | the clock is running and settled in the selected band, except after a power-up with pd low (below) |

en_req and band_req pass two-flop synchronisers; a band request is taken
once two successive synchronised samples agree, so a request shorter than
one reference cycle, or the bits' skew on a two-bit change, never reaches
b1 b0. en follows en_req three edges later, b1 b0 follow band_req four
edges later. The band holds while enabled unless a new request has passed
its synchroniser. ready rises READY_CYCLES = 20 reference cycles (200 ns)
after enable or after a band change, and falls at once on a band change
or on disable: the worst start-up of the startup bench is 8.65 ns (ss_hot),
and with vctrl stiff the varactor gates then bring the frequency within
1e-4 in about 35 ns (band 00 at 0.3 V from its operating point, ss_hot,
run D of Settling); twice their sum is 87 ns, and the controller's bench
keeps 75 ns after start-up as its least. Reset
release moves only the synchronisers' first stages, so rst_n needs no
synchroniser of its own.

sleep_req passes its own two-flop synchroniser. Entering sleep, en and
ready fall first and pd rises on a later edge; leaving it, pd falls, the
controller counts WAKE_CYCLES = 150 reference cycles (1.5 us: the
wake_time row's 1.0 us and half again; the slowest corner wakes in
0.40 us), then raises en if en_req asks, then ready after READY_CYCLES.
pd and en never change on the same edge, and each comes from a flop. A
band request during sleep or the wake count reaches b1 b0 as usual, so
the new band is set before en rises. Reset gives standby (pd low, en low)
and is followed by the wake count. The count covers a wake from
power-down, not a power-up with pd low: the wake bypass acts only after
pd has been high, so the ladder then settles through its gate filter as
an unbypassed wake does (17.0 us at ss_cold, 17.6 us at ss_hot, Modes),
and ready after that first reset comes before the ladder taps, and so the
frequency, have settled. A PLL sleeps only when sleep_req asks.

**Its bench** (bench ctrl, rtl/tb_alyon_ctrl.sv, Icarus) runs the
controller around the model once with each corner's committed parameter
file: enable, band changes in both directions and between neighbours, a
request that changes within the synchroniser's window (at ten phases), and
reset in the middle of a sequence; and the sleep sequences in both
orders: sleep during a band change, a band change during the wake count,
sleep_req dropped during the wake count or shorter than a cycle, reset in
each state (active, standby, asleep, waking). It checks that en is never
high while pd is or during the wake count, that the clocks are at 0
through sleep, the frequency after each wake, and that ready comes no earlier
than the corner's start-up plus 75 ns after the event, and, once ready,
the clock's frequency from clk_p edges against the selected band's at
Vctrl 0.85 V (within 0.1%, and away from every other band). The reset test
drives every input, the clock included, to unknown before and during
reset and fails on any unknown output after it (reset_unknown).

**Its flow** (bench flow, flow/flow.sh) takes the controller through the
kit's stock OpenROAD flow on sky130hd (CORNERS slow fast with the slow
ss_100C_1v60 and fast ff_n40C_1v95 Liberty, hold margin 0.1 ns), then
times the routed block with its SPEF, one corner loaded at a time, with a
5% derate (set_timing_derate -early 0.95 -late 1.05). In the SDC the
requests and reset are asynchronous (5 ns max delay, no hold check) and
the outputs have 2 ns of output delay.

The flow's STA also reports slew, capacitance and fanout violations at
each corner from the final design (flow/check_types.py reads the report
and fails on a missing section or an unread line; the fanout limit of 10
is set in the SDC, a project choice, since the kit's Liberty sets none).
Its parasitics: one SPEF from OpenRCX with the platform's one rule set
serves both corners, as the flow prints.

In the CI run of commit 2206f61 (bench flow; that of c9efe32 printed the same): no routing violations;
worst slack 0.627 ns at the slow corner (hold; setup 4.091 ns) and
0.157 ns at the fast corner (hold; setup 4.615 ns); no slew, capacitance
or fanout violation at either corner; 26 flops, 1294 um2 of cells at 46%
utilisation in a core of 2829 um2; the flow's make took 126 s. Bench
ctrl: 10124 checks at tt, ss_cold and ss_hot and 10113 at ff_cold and
ff_hot, none failed, no unknown output after reset; the model's 20 cases
at every corner's parameters, none failed; the model's lint, 0 warnings.
The planted slips ctrl_ready_early (ready not restarted on a band change)
and ctrl_wake_early (the wake count cut to the ready count) gave 90 and
271 failed checks in the same run.

## Plots
Written by doc/plots.py from the CI run of commit 4e60b6a (spec folder of
that run, each plot footnoted with it); the layouts from the gds of
`make layout`, layout scripts of commit bd991f1:

    python3 doc/plots.py SPEC --run "CI run of commit 4e60b6a, 2026-12-25 (vco_core and var_net extracted)" \
        --layouts "Magic layout from layout/ of commit bd991f1, unchanged to 4e60b6a"

- tuning.png: f against Vctrl, four bands, at tt, ss_hot (least f_high)
  and ff_hot (greatest f_low), with the 2.20 and 2.60 GHz lines.
- kvco.png: |Kvco| on the 50 mV grid, a panel a band, every corner, the
  0.5-1.2 V window shaded.
- startup.png: v(outp) - v(outn) after enable with its envelope and t90,
  band 11 at 1.4 V, tt and ss_hot.
- vctrl_pin.png: vctrl pin capacitance and conductance at 1 MHz against
  Vctrl, every corner, bands 00 and 11.
- layout_vco_core.png, layout_var_net.png: the drawn blocks with the
  kit's klayout layer colours.
