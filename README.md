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
   iref --> [tail_mirror] --en      (50 uA sink in; I_tail 4.5 mA, I_lad 1.0 mA out)
              |tail    |ltop
              v        v
         [vco_core]  [var_net] <-- vctrl (gates via res_high_po, no DC current)
          outp/outn ==== outp/outn ==== [band_bank] <-- b0 b1
              |                 |
           L 2 nH, Q 12 (lumped, between outp and outn)
              |                 |
          [clk_buf] --en--> clk_p, clk_n  (each into 2 x sky130_fd_sc_hd__clkinv_4)
```

Top cell `alyon_vco` (spice/alyon_vco.spice), ports
`vdd vss vctrl iref en b0 b1 clk_p clk_n`; b1 b0 = 00 is the highest band.
vco_core and var_net are drawn (layout/, one Magic script each; plots in
doc/layout_vco_core.png and doc/layout_var_net.png) and every bench runs
them from their extraction; tail_mirror, band_bank and clk_buf are
schematic.
One block a file in spice/; benches in benches/; measurement code in meas/.

## Results

From `signoff run signoff/alyon.toml` on commit 79affb9 (2026-12-24, on
the schematic netlists: nothing is drawn or extracted yet), its
spec/table.md as written. The clean-clone CI run of commit e9bb885 (same
circuits and benches) gave the same figures to the last digit and the
verdict SIGNOFF OPEN, with the open rows of signoff/pending; it took 39
minutes on this 8-core machine. Rows with one corner name it in their
reason (supply current: tt; tail Vsd: ss_cold; core conductance: ss_hot).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Coverage, low edge: lowest frequency of the four bands, Vctrl 0.3 to 1.4 V | at most 2.2 | 2.1261 | GHz | ff_cold | 1.9849 | 2.1261 | met on the schematic |
| Coverage, high edge: highest frequency of the four bands, Vctrl 0.3 to 1.4 V | at least 2.6 | 2.5312 | GHz | ss_hot | 2.5312 | 2.6734 | missed on the schematic |
| Coverage is continuous: least overlap of adjacent bands, Vctrl 0.3 to 1.4 V | at least 0 | 23.081 | MHz | ss_hot | 23.081 | 75.244 | met on the schematic |
| Kvco max/min over Vctrl 0.5 to 1.2 V, worst band | at most 2.2 | 1.8734 |  | ff_cold | 1.2767 | 1.8734 | met on the schematic |
| Start-up: enable to 90% of final amplitude | at most 100 | 10.478 | ns | ss_hot | 6.6985 | 10.478 | met on the schematic |
| Buffer duty cycle into its load at 2.4 GHz | at least 45, at most 55 | 48.958 | % | ss_hot | 48.958 | 50.231 | met on the schematic |
| Frequency pushing \|df/dVDD\| at Vctrl 0.8 V, worst band | at most 60 | 34.105 | MHz/V | ss_cold | 14.562 | 34.105 | met on the schematic |
| Supply current at 1.8 V, 27 C, typical | at most 9 | 5.4963 | mA | tt | 5.4963 | 5.4963 | met on the schematic |
| Model frequency against the extracted transistors, Vctrl 0.3 to 1.4 V, all bands | at most 1 |  | % |  |  |  | not measured |
| Kvco max/min over Vctrl 0.5 to 1.2 V, worst band, typical | at most 1.6 | 1.2767 |  | tt | 1.2767 | 1.2767 | met on the schematic (stretch) |
| Phase noise at 1 MHz offset from 2.4 GHz, estimated from .noise (Leeson) | at most -115 | -110.66 | dBc/Hz | ff_hot | -113.94 | -110.66 | missed on the schematic (stretch) |
| Coverage, low edge, typical corner | at most 2.2 | 2.0537 | GHz | tt | 2.0537 | 2.0537 | met on the schematic |
| Coverage, high edge, typical corner | at least 2.6 | 2.61 | GHz | tt | 2.61 | 2.61 | met on the schematic |
| Coverage continuous, typical corner | at least 0 | 54.002 | MHz | tt | 54.002 | 54.002 | met on the schematic |
| Kvco max/min over Vctrl 0.5 to 1.2 V, worst band, typical corner | at most 2.2 | 1.2767 |  | tt | 1.2767 | 1.2767 | met on the schematic |
| Varactor network: least dC/dVctrl over Vctrl 0.2 to 1.5 V is above zero (design review R1) | at least 0 | 32.8 | fF/V | ss_cold | 32.8 | 337.6 | met on the schematic |
| Tail Vsd while oscillating, ss_cold (design review R3) | at least 0.2 | 0.58333 | V | ss_cold | 0.58333 | 0.58333 | met on the schematic |
| Least tank amplitude per side over all bands and Vctrl points (design review R5) | at least 0.3 | 0.42987 | V | ss_hot | 0.42987 | 0.49184 | met on the schematic |
| Core negative conductance (gm_n + gm_p)/2, ss_hot (design review R6) | at least 13.5 | 14.209 | mS | ss_hot | 14.209 | 14.209 | met on the schematic |
| Highest voltage on a band-bank switch node while oscillating; the kit rates nfet_01v8 at 1.95 V (second review, case 1) | at most 1.95 | 1.9018 | V | ff_hot | 0.010641 | 1.9018 | met on the schematic |

Per corner, from the same run (spec/values.csv; amplitude per side, the
least over all points; bank switch: the largest voltage across any switch
terminal pair; phase noise: a Leeson estimate with its FM terms bounded
from above, see meas/pnoise.py):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f_low GHz | 2.054 | 1.999 | 1.985 | 2.126 | 2.112 |
| f_high GHz | 2.610 | 2.602 | **2.531** | 2.673 | 2.622 |
| overlap MHz | 54 | 56 | 23 | 75 | 45 |
| Kvco ratio | 1.28 | 1.49 | 1.32 | 1.87 | 1.72 |
| start-up ns | 8.2 | 10.5 | 10.5 | 6.7 | 7.4 |
| duty % | 49.8 | 49.9 | 49.0 | 50.2 | 49.5 |
| pushing MHz/V | 21.8 | 34.1 | 17.0 | 29.2 | 14.6 |
| least amplitude V | 0.467 | 0.456 | 0.430 | 0.492 | 0.456 |
| bank switch max V | 1.81 | 1.72 | 1.73 | 1.90 | 1.90 |
| phase noise est. dBc/Hz | -112.0 | -113.9 | -113.1 | -111.0 | -110.7 |

Supply current at tt: 5.50 mA. Not met: coverage_high at ss_hot
(2.531 GHz against 2.60; the tank holds more capacitance than the plan's
3.4 pF at band 00), and the model row, whose model is not built; the
phase-noise stretch row is missed on its estimate. See signoff/pending.

## Set-up

Two commands, from a clone with the kit under `PDK_ROOT` and the tools below
on the path:

    make tune                                   # tt, 1.8 V, 27 C
    make tune CORNER=ss VDD=1.71 TEMP=-20       # any process, supply, temperature

prints the frequency, Kvco and amplitude of the four bands over Vctrl 0.2
to 1.5 V (26 points a band) and the coverage and Kvco-ratio figures;

    make test

runs the measurement code's tests, the lock check and the whole sign-off
run (what CI runs). `make startup` and `make pnoise-est` take the same
CORNER, VDD and TEMP options.

Tools the project needs: ngspice (45), Magic (draws vco_core and var_net
from layout/*.tcl into build/layout and extracts them), netgen (LVS, run
by signoff), Python 3 with numpy (and pytest for `make test`), GNU make,
and `signoff`, the project's sign-off tool, which
supplies the kit's models at each corner, runs every bench at every corner
and judges each row. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.
