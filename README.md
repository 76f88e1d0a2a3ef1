# alyon-tank

A 2.2-2.6 GHz LC voltage-controlled oscillator IP on SKY130 for the clock
PLL of an inference accelerator. Four bands from two band bits; within each
band, one high-impedance control pin tunes the frequency through a
linearized varactor network (four inversion-mode nfet_01v8_lvt segments
turning on at staggered ladder taps), so that Kvco stays within a factor of
2.2 across each band and corner. Supply 1.71-1.89 V, -20 to 100 C, no
trim. The specification, architecture and design review are in the
project's shared documents; doc/ holds the datasheet, the review table and
the design-failure notes.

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

Top cell `alyon_vco` (spice/alyon_vco.spice), ports
`vdd vss vctrl iref en b0 b1 clk_p clk_n pd`; b1 b0 = 00 is the highest band;
pd = 1 powers it down to leakage whatever en is, en = 0 is standby.
vco_core and var_net are drawn (layout/, one Magic script each; plots in
doc/layout_vco_core.png and doc/layout_var_net.png) and every bench runs
them from their extraction; tail_mirror, band_bank and clk_buf are
schematic.
One block a file in spice/; benches in benches/; measurement code in meas/.
model/alyon_vco.sv is the real-number SystemVerilog model with the top
cell's ports and one committed parameter file a corner; rtl/alyon_ctrl.sv
is the controller on the PLL's 100 MHz reference (synchronised enable,
sleep and band requests; en 1.5 us after pd falls, ready 200 ns after
enable or a band change), taken through OpenROAD by flow/. The datasheet in doc/ is the reference manual.

## Results

Written by doc/results.py from the clean-clone `.ci/run` of commit 51d3b27
(2026-12-25): verdict SIGNOFF PASS, 18.5 minutes of wall time and 135.8
CPU-minutes on 8 cores: 713 reference runs of 11.43 CPU-s against CI's
budget of 600 (not met: signoff/pending, ci-budget), and 97 of wall time
against 124. Every row ran with vco_core and var_net
extracted (Magic, wiring capacitance) and tail_mirror, band_bank and
clk_buf from their schematics; signoff's status column says "on the
schematic" for any netlist with a schematic block, which is left out
here. Rows with one corner name it in their reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Coverage, low edge: lowest frequency of the four bands, Vctrl 0.3 to 1.4 V | at most 2.2 | 2.1679 | GHz | ff_hot | 2.0267 | 2.1679 | met |
| Coverage, high edge: highest frequency of the four bands, Vctrl 0.3 to 1.4 V | at least 2.6 | 2.6712 | GHz | ss_hot | 2.6712 | 2.8054 | met |
| Coverage is continuous: least overlap of adjacent bands, Vctrl 0.3 to 1.4 V | at least 0 | 12.404 | MHz | ss_hot | 12.404 | 72.08 | met |
| Kvco max/min over Vctrl 0.5 to 1.2 V, worst band | at most 2.2 | 1.8572 |  | ff_cold | 1.254 | 1.8572 | met |
| Start-up: enable to 90% of final amplitude | at most 100 | 8.8135 | ns | ss_hot | 5.7582 | 8.8135 | met |
| Buffer duty cycle into its load at 2.4 GHz | at least 45, at most 55 | 49.061 | % | ss_hot | 49.061 | 50.152 | met |
| Frequency pushing \|df/dVDD\| at Vctrl 0.8 V, worst band | at most 60 | 39.203 | MHz/V | ss_cold | 0.72286 | 39.203 | met |
| Supply current at 1.8 V, 27 C, typical | at most 9 | 7.1846 | mA | tt | 7.1846 | 7.1846 | met |
| Model frequency against the extracted transistors, every sweep point from Vctrl 0.3 to 1.4 V, all bands | at most 1 | 0.0030542 | % | ff_cold | 0.00072234 | 0.0030542 | met |
| Coverage, low edge, typical corner | at most 2.2 | 2.0869 | GHz | tt | 2.0869 | 2.0869 | met |
| Coverage, high edge, typical corner | at least 2.6 | 2.7384 | GHz | tt | 2.7384 | 2.7384 | met |
| Coverage continuous, typical corner | at least 0 | 47.253 | MHz | tt | 47.253 | 47.253 | met |
| Kvco max/min over Vctrl 0.5 to 1.2 V, worst band, typical corner | at most 2.2 | 1.2789 |  | tt | 1.2789 | 1.2789 | met |
| Buffer duty cycle into its load at 2.4 GHz, 10 fixed-seed mismatch samples | at least 45, at most 55 | 48.693 | % | tt sample 2 | 48.693 | 49.811 | met |
| Controller bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test in Icarus: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller through the kit's OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller worst slack, setup and hold, slow corner with a 5% derate | at least 0 | 0.6273 | ns | tt | 0.6273 | 0.6273 | met |
| Controller worst slack, setup and hold, fast corner with a 5% derate | at least 0 | 0.1569 | ns | tt | 0.1569 | 0.1569 | met |
| Kvco max/min over Vctrl 0.5 to 1.2 V, worst band, typical | at most 1.6 | 1.2789 |  | tt | 1.2789 | 1.2789 | met (stretch) |
| Phase noise at 1 MHz offset from 2.4 GHz, estimated from .noise (Leeson) | at most -115 | -109.86 | dBc/Hz | ff_hot | -113.62 | -109.86 | missed (stretch) |
| Varactor network: least dC/dVctrl over Vctrl 0.2 to 1.5 V is above zero (design review R1) | at least 0 | 15.2 | fF/V | ss_cold | 15.2 | 342.4 | met |
| Tail Vsd while oscillating, ss_cold (design review R3) | at least 0.2 | 0.35679 | V | ss_cold | 0.35679 | 0.35679 | met |
| Least tank amplitude per side over all bands and Vctrl points (design review R5) | at least 0.3 | 0.53484 | V | ff_hot | 0.53484 | 0.61494 | met |
| Core negative conductance (gm_n + gm_p)/2 less the pairs' output conductance, ss_hot and ff_hot (design review R6) | at least 13.5 | 14.925 | mS | ff_hot | 14.925 | 15.222 | met |
| Band bank: capacitance step of bit 1 over that of bit 0 at 2.4 GHz, 2 by units; 3% of bit 1's 1.17 pF moves band 10's edges by about 10 MHz, inside the least overlap of 11.5 MHz | at least 1.94, at most 2.06 | 2.007 |  | ff_hot | 1.9936 | 2.007 | met |
| Highest voltage on a band-bank switch node while oscillating; the kit rates nfet_01v8 at 1.95 V (second review, case 1) | at most 1.95 | 1.9044 | V | ff_hot | 1.1599 | 1.9044 | met |
| Shipped model, the corner's committed parameter file, against the extracted transistors, every sweep point from Vctrl 0.3 to 1.4 V, all bands | at most 1 | 0.0060621 | % | ss_cold | 0.0017281 | 0.0060621 | met |
| Model's Kvco max/min over Vctrl 0.5 to 1.2 V on a 5 mV grid, worst band, typical | at most 2.2 | 1.3131 |  | tt | 1.3131 | 1.3131 | met |
| vctrl pin capacitance at 1 MHz, greatest over Vctrl 0.3 to 1.4 V and bands 00, 11 (the project's own target for the loop filter, stretch, not a gate) | at most 15 | 26.809 | pF | ss_cold | 24.351 | 26.809 | missed (stretch) |
| Supply current in power-down, the larger of en low and en high, typical | at most 1 | 0.017218 | uA | tt | 0.017218 | 0.017218 | met |
| Supply current in power-down, the larger of en low and en high; the architecture's leakage budget at ff_hot, held at every corner | at most 20 | 6.4946 | uA | ff_hot | 0.00016998 | 6.4946 | met |
| Highest ladder tap in power-down: the taps fall to vss through the ladder | at most 10 | 0.00048951 | mV | ss_hot | 2.0145e-05 | 0.00048951 | met |
| Wake: pd falling to every ladder tap within 5 mV of its settled value (0.1% of frequency), en low; a tenth of the 10 us a 1 MHz loop takes to lock, and under the controller's wake count of 1.5 us | at most 1 | 0.39217 | us | ss_hot | 0.24639 | 0.39217 | met |
| Model cases with their answers (power-down, unknown and out-of-range inputs, the wake, no zero-width edge at enable): failed cases (design review H3, J5) | at most 0 | 0 |  | tt | 0 | 0 | met |
| verilator --lint-only -Wall on the model: warnings (design review H4) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller, final STA at the slow corner: max-slew violations (design review H5) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller, final STA at the slow corner: max-capacitance violations (design review H5) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller, final STA at the slow corner: max-fanout violations, against the constraint file's limit of 10 (design review H5) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller, final STA at the fast corner: max-slew violations (design review H5) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller, final STA at the fast corner: max-capacitance violations (design review H5) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller, final STA at the fast corner: max-fanout violations, against the constraint file's limit of 10 (design review H5) | at most 0 | 0 |  | tt | 0 | 0 | met |

Per corner, from the same run (extracted core):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f_low GHz | 2.0869 | 2.0267 | 2.0267 | 2.1554 | 2.1679 |
| f_high GHz | 2.7384 | 2.6994 | 2.6712 | 2.8024 | 2.8054 |
| overlap MHz | 47.3 | 39.3 | 12.4 | 72.1 | 45.6 |
| Kvco ratio | 1.279 | 1.317 | 1.254 | 1.857 | 1.755 |
| least amplitude V | 0.595 | 0.598 | 0.552 | 0.615 | 0.535 |
| bank switch max V | 1.819 | 1.732 | 1.734 | 1.904 | 1.904 |
| bank step ratio, bit 1 over bit 0 | 2.000 | 1.994 | 1.994 | 2.007 | 2.007 |
| start-up ns | 6.86 | 8.69 | 8.81 | 5.76 | 6.25 |
| duty % | 49.63 | 49.78 | 49.06 | 50.15 | 49.76 |
| pushing MHz/V | 15.6 | 39.2 | 15.7 | 17.5 | 0.7 |
| least dC/dVctrl fF/V | 239.2 | 15.2 | 342.4 | 112.8 | 140.4 |
| vctrl C at 1 MHz, greatest, pF | 25.6 | 26.8 | 26.5 | 24.6 | 24.4 |
| core conductance mS |  |  | 15.22 |  | 14.93 |
| tail Vsd V |  | 0.357 |  |  |  |
| supply current mA | 7.18 |  |  |  |  |
| power-down current uA | 0.0172 | 0.00017 | 0.11 | 0.0155 | 6.49 |
| wake us | 0.301 | 0.321 | 0.392 | 0.246 | 0.307 |
| phase noise est. dBc/Hz | -111.9 | -113.6 | -113.2 | -110.6 | -109.9 |
| model error, fitted, % | 0.0022 | 0.0020 | 0.0008 | 0.0031 | 0.0007 |
| model error, committed file, % | 0.0030 | 0.0061 | 0.0035 | 0.0030 | 0.0017 |
| model Kvco ratio, 5 mV grid | 1.313 |  |  |  |  |

Duty over the 10 fixed-seed mismatch samples at tt, extracted core: 48.69 to 49.81 %.

Supply current in standby, en = 0 (bench idd): tt 1.446 mA, ss_cold 1.389 mA, ss_hot 1.445 mA, ff_cold 1.458 mA, ff_hot 1.523 mA.
vctrl pin at 1 MHz, least capacitance over Vctrl 0.3 to 1.4 V (bench cin): tt 19.5 pF, ss_cold 20.6 pF, ss_hot 21.6 pF, ff_cold 17.7 pF, ff_hot 18.7 pF.
iref pin at the operating point, the sink's compliance (bench idd): tt 0.600 V, ss_cold 0.431 V, ss_hot 0.592 V, ff_cold 0.644 V, ff_hot 0.807 V.
Controller through OpenROAD (bench flow): 0 routing violations, worst slack 0.627 ns slow and 0.157 ns fast (setup and hold, 5% derate), slew, capacitance and fanout violations 0 over both corners, core 2829 um2.

Planted faults of the whole oscillator, each caught in this run:
bank_bit0_size (bank_step_ratio: 0.94426), ctrl_wake_early (ctrl_bench:
271), tail_switch_polarity (core_gneg_ss_hot: -0.08230463 mS),
ctrl_ready_early (ctrl_bench: 90), wake_bypass_short (wake_time: 17.1599
us). In vco_core's analog configuration core_mim_via_missing was caught by
lvs:vco_core. Beside the whole oscillator, `make test` runs the unit tests
and the analog configurations of vco_core and var_net (DRC in the kit's
KLayout deck and Magic, LVS in netgen, extraction and each block's row),
and fails if any of them fails. The stretch targets missed are printed and
gate nothing.

Open rows and their reasons: signoff/pending, which CI prints.

## Set-up

Two commands, from a clone with the kit under `PDK_ROOT` and the tools below
on the path:

    make tune                                   # tt, 1.8 V, 27 C
    make tune CORNER=ss VDD=1.71 TEMP=-20       # any process, supply, temperature

prints the frequency, Kvco and amplitude of the four bands over Vctrl 0.2
to 1.5 V (26 points a band) and the coverage and Kvco-ratio figures (CI
runs the same bench on 19 points a band: 50 mV over the Kvco window 0.5
to 1.2 V, 100 mV outside it, 0.3 and 1.4 V included);

    make test

runs the lock check, then the whole sign-off run with the measurement
code's tests and the drawn blocks' DRC, LVS, extraction and rows beside
it, and fails if any of them fails (what CI runs). These take
the same CORNER, VDD and TEMP options:

    make model-check CORNER=ss VDD=1.71 TEMP=-20   # fits the model at that corner, writes model/alyon_vco_ss_cold.svh
    make pnoise-est                                # phase noise at 1 MHz, a Leeson estimate from .noise
    make startup                                   # enable to 90% of final amplitude
    make wake-osc                                  # pd falling, then en, to the frequency within 0.1%

`make model-check` runs the tune, startup, pushing and cin benches, prints
the fitted parameters and the model against the transistors point by
point, and writes the corner's parameter file (datasheet, Model).

Tools the project needs: ngspice (45), Magic (draws vco_core and var_net
from layout/*.tcl into build/layout and extracts them), netgen (LVS, run
by signoff), Icarus Verilog 13 (the model and the controller's bench),
Verilator (the model's lint),
Yosys and OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (the
controller's flow), Python 3 with numpy (and pytest for `make test`), GNU
make, and `signoff`, the project's sign-off tool, which
supplies the kit's models at each corner, runs every bench at every corner
and judges each row. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.
