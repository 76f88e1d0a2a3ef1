# alyon-tank

A 2.2-2.6 GHz LC voltage-controlled oscillator IP on SKY130 for the clock
PLL of an inference accelerator. Four bands from two band bits; within each
band, one high-impedance control pin tunes the frequency through a
linearized varactor network (four inversion-mode nfet_01v8_lvt segments
turning on at staggered ladder taps), so that Kvco stays within a factor of
2.2 across each band and corner. Supply 1.71-1.89 V, -20 to 100 C, no
trim. The specification, architecture and design review are in the
project's shared documents; docs/ holds the datasheet, the review table and
the design-failure notes.

## Block diagram

```
              vdd
               |
   iref --> [tail_mirror] --en      (50 uA sink in; I_tail 2.9 mA, I_lad 1.0 mA out)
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
One block a file in spice/; benches in benches/; measurement code in meas/.

## Results

RESULTS_TABLE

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

Tools the project needs: ngspice (45), Python 3 with numpy (and pytest for
`make test`), GNU make, and `signoff`, the project's sign-off tool, which
supplies the kit's models at each corner, runs every bench at every corner
and judges each row. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.
