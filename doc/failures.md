# Design failures met, with cause and fix

Each note names the run that showed it. Scratch runs were `signoff sim` of a
block bench at the corner named, on the schematic; they are not in CI.

## clk_buf: duty cycle 55-61% with the kit's nand2 as enable gate
- Seen: first cut of a clock channel as self-biased inverter, inverter,
  sky130_fd_sc_hd__nand2_2 (gated by en), sky130_fd_sc_hd__clkinv_4, driven
  by a 0.45 V, 2.4 GHz sine per side into 2 x clkinv_4 and 20 fF: duty of
  clk 55% at tt, 61% at ss_cold and ss_hot (scratch buffer bench, all five
  corners, 2026-12-23). Moving the self-bias feedback to the nand's output
  (three inversions, a duty-correcting loop of gain vdd/(pi A)) brought it
  only to 53-57%.
- Cause: the nand2's two series nfets raise its trip point well above the
  mean of its input, whose edges are still slow two stages from the tank;
  the clkinv_4 then adds its own skew on the nand's slow output.
- Fix: four stages of one p/n ratio (2.5), each twice the one before, the
  last driving the load; en cuts the first stage's class-A current with a
  footer and holds its output high with a pull-up, so the clock sits low.
  Mean output 48-50.5% of vdd at all five corners (same scratch bench).

## tail_mirror: enable kick of the tail current
- Seen: with the enable switch in the tail's drain, the tail current was
  17% high 10 ns after en and 9% high at 20 ns (tail_mirror driving
  vco_core in a 2 nH / 5 pF tank, scratch transient).
- Cause: the tail device goes from triode (power-down) to saturation; its
  channel charge drops and kicks the shared gate node, which the 50 uA
  diode recovers in about 12 ns.
- Fix: a dummy PMOS capacitor (14 units) on the gate node, driven by the
  buffered en, takes the opposite charge; within +-2% of the final current
  10 ns after en at all five corners.

## tail_mirror: corner spread of the tail current with short devices
- Seen: at L = 0.35 um the tail current spread about 10% over the corners
  (3.36 mA at ff_hot).
- Cause: pfet_01v8 output conductance, with the tail's Vsd ranging 0.38 to
  0.74 V over the corners.
- Fix: L = 0.75 um and a 12 kohm resistor in the reference diode's drain, so
  the reference device runs at about the tail's Vsd; about 6%/V left.

## vco_core: PMOS gate bias at half the common mode starved the tail
- Seen: k = 0.5 left the tail leg 0.28 V at the ss_cold operating point and
  its current at 2.72 mA (core bench, ss_cold).
- Cause: the PMOS gate at k Vcm sets the tail node at k Vcm + Vsg_p; k too
  high eats the tail's room.
- Fix: k = 0.4 and a 300 um enable switch: tail Vsd 0.568 V while
  oscillating at ss_cold (core bench).

## core bench: a second core copy made the bench take 4.5 minutes
- Cause: a replica core biased through a 1 H / 1 F AC network.
- Fix: one copy; the tank's known admittance is subtracted in the .ac, and
  the AC couplers are set to 1e-18 F before the transient.

## Frequency settling: slow bias nodes failed the frequency windows
Long runs (200 ns, one tune point, band 00, Vctrl 0.3 and 1.4 V, ss_hot and
tt; frequency in 20-cycle windows and the cycle-averaged voltage of each
bias node, scratch runs of 2026-12-23) found four slow nodes, each fixed at
its cause:
- **Band-bank off nodes.** At start-up the tank's common mode falls by about
  0.15 V; the off nodes followed through their MIMs and recovered through
  R_b (40 kohm) to vm (a 2 x 93 kohm divider with 0.2 pF): 200 ns, with
  the off-state junction capacitance moving the frequency by 30-500 ppm.
  Lowering R_b and stiffening vm was not enough: the vm pass pfet had its
  n-well at vdd, so at ss_hot its |Vt| with 0.9 V of body bias reached its
  0.85 V of Vsg and it barely conducted. Fix: R_b across each MIM, so the
  off node takes its own tank node's DC and follows the common mode with no
  charge to move; vm, its divider and the pass devices are gone. The off
  nodes now sit at the tank's common mode (about 0.5 V), which also keeps
  the switch's terminals under about 1.1 V (second review, case 1).
- **Ladder taps.** The segments' mean channel charge changes when the swing
  starts and kicked the taps by a few mV; with 0.2 mA through about 3.8 kohm
  and 4 pF per tap they relaxed with about 55 ns. Fix: 1.0 mA through a
  fifth of the resistance (each step five equal units in parallel, so the
  tap ratios hold), the mirror's ladder leg five times wider.
- **Tail gate node (pb).** The tail's drain kicks pb through Cgd at
  start-up; pb (about 11 pF) fed by the 50 uA reference diode (0.5 mS)
  relaxed with about 20 ns and moved the frequency by about 15 ppm for
  100 ns. Fix: the pin's 50 uA is copied x4 into a 4-unit reference at
  200 uA, four times the gm. Doubling the tail since ("tail_mirror:
  pushing 79 MHz/V at ss_cold") doubled pb's capacitance, so pb is slower
  again (datasheet, Settling). The nfet mirror of that copy first
  ran out of saturation at ss_cold (its drain sits only 0.25 V up; 176 uA
  instead of 200); it is now a 320/2 nfet_01v8_lvt pair (188 uA there,
  tail 2.70 mA).
- **Varactor gates** relaxed with 8-11 ns (R_g times C_c + C_gate, R_g set
  by the network's Q >= 40); they remained the slowest node, and the
  benches state 12 ns as the slowest bias time constant and ran 80 ns per
  point. R_g has since been halved for CI's budget ("CI over its time
  budget", attempt 5).
After the fixes the frequency error at band 10, 0.9 V, tt fell 403, 61,
9.9, 1.7 ppm at 23, 41, 59, 77 ns (about 10 ns of time constant).

## Coverage: the top edge missed at ss_hot (review F1)
Figures below are scratch one-point transients: the tune deck at one band
and Vctrl, 60 ns, 5 ps steps, the frequency over the last 15 ns (within
1e-4 of the tune bench's on the points compared), on the schematic with the
pre-layout wire loads. f_high is band 00 at 0.3 V, f_low band 11 at 1.4 V,
"overlap" the least overlap of adjacent bands. Targets on the extracted
netlist: f_high(ss_hot) >= 2.652 GHz, f_low(ff_cold) <= 2.156 GHz.
- Seen: first cut, f_high 2.531 GHz at ss_hot (signoff run on commit
  79affb9). Per side at ss_hot, band 00, 0.3 V: 3.95 pF, of which the
  varactor network 2.43 (large-signal; segment 0 alone 1.62), the core 0.99
  and the bank's off state 0.27. The bank's step is 0.63 pF at ss_hot and
  0.49 pF at ff_cold (MIM +-11% at the cap corners), so the overlap at
  ss_hot and the low edge at ff_cold pull against each other.
- Attempt 1 (the first cut): as above, 2.531 / 2.126 GHz, overlap 23 MHz at
  ss_hot.
- Attempt 2, core at higher current: the core's capacitance falls with its
  width for the same conductance, since gm per width rises with current
  density. Tail 80 to 84 units (4.1 mA at tt), NMOS 120/0.15, PMOS
  180/0.15, coupling MIM 21 um: core 0.56 pF per side at ss_hot against
  0.99, conductance 15.2 mS against 14.2 (core bench), tail Vsd 0.42 V at
  ss_cold. With the first cut's varactor network: 2.669 / 2.182 GHz, so
  the top closed and the bottom opened.
- Attempt 3, varactor network re-weighted: segment weights, coupling and
  taps searched on a quasi-static model of the segments (unit tables of
  small-signal and describing-function C(V) from ngspice at each corner,
  calibrated on the oscillator's points; scratch, not committed). Each
  candidate was then run in ngspice; the model's errors (up to 8 MHz of
  overlap, 0.6% at the low edge, the small-signal slope at 0.2 V off by up
  to 100 fF/V on a 50 mV table) were found that way:
  - bank +9%, upper segments thin: 2.728 / 2.165 GHz, overlap 7 MHz at
    ss_hot;
  - tighter segment 0: 2.756 / 2.174 GHz, but dC/dVctrl -31.6 fF/V at
    0.2 V, ss_cold (cv) and Kvco ratio 2.085 at ff_cold, band 00;
  - taps 0.44, 0.54, 0.76 V: 2.731 / 2.177 GHz, overlap 13 MHz, Kvco ratio
    1.99 (ff_cold);
  - segment 3 54 units: 2.703 / 2.160 GHz, Kvco 1.85, but dC/dVctrl
    -24.4 fF/V at 0.2 V, ss_cold;
  - kept: segment 0 100 units at 0.78 of its Cox, segments 1 and 2 of 4 and
    5 units, segment 3 54 units, bank 6% above the first cut: 2.687 / 2.157
    GHz, overlap 18 MHz at ss_hot, Kvco ratio 1.89 (ff_cold, band 00),
    dC/dVctrl 33.2 fF/V at ss_cold.
- Cause: the fixed capacitance of the first cut (core width and segment 0)
  left no room for the corner spread of the MIMs and the taps.
- Fix: the core at 4.1 mA with narrower pairs, and the network above; the
  extracted netlists' own capacitance is closed with the bank (below, after
  extraction).
- Left: segments 1 and 2 came out small (the search drove them to their
  floor: at low Vctrl their depletion slopes oppose segment 0's, and
  segment 0 covers 0.3 to 0.9 V alone); the network's Q fell to 35 at
  0.2 V, ff_cold (cv, schematic scratch run then), under the
  architecture's 40 (41.7 at ff_cold on the extracted network in the CI
  run of commit 3c6277e); the vctrl pin holds
  about 25 pF, over the 15 pF target.

## Coverage after extraction: the drawn varactor network's own capacitance
- Seen: var_net drawn (commit 4f22961) added about 180 fF per side at
  0.3 V to the tank (cv bench on the extraction against the schematic,
  tt), most of it on the gate side of the coupling MIMs: the MIM's bottom
  plate, then on the tank, carries its capacitance to the substrate and
  the metal under it. The core drawn (commit 02e40cc) added 67 fF per
  side (core bench on its extraction). Together they took the top edge
  back under its target at ss_hot.
- Attempt 4, coupling MIMs turned over (commit 70cf3a9): top plate on the
  tank through a 4 um metal4 spine, bottom plate on each segment's gate,
  so the bottom plate's substrate capacitance loads the gate divider, in
  series with the MIM, instead of the tank. The cv row holds on the
  extraction: least dC/dVctrl 15.2 fF/V at ss_cold (signoff run of
  signoff/var_net.toml at that commit). The figures of the tune points
  run between this attempt and the next were scratch runs and were not
  kept.
- Attempt 5, band bank trimmed (commit af656dc): switches 136 and 272 um
  (were 170 and 340) and MIMs 17.99 and 25.50 um. A narrower switch has
  less off-state junction capacitance on the tank, and the MIMs were
  sized again so the on-state steps keep the overlap. Tune bench on the
  extracted core and network (`signoff sim signoff/alyon.toml tune`,
  scratch runs): f_high 2.6634 GHz at ss_hot (target 2.652), overlap
  12.3 MHz there, Kvco ratio 1.23, least amplitude 0.563 V; f_low
  2.1516 GHz at ff_cold (target 2.156), overlap 69.7 MHz, Kvco ratio
  1.87, least amplitude 0.625 V, bank switch at most 1.905 V.
- Cause: the extraction's fixed capacitance, mostly at the MIMs' bottom
  plates, where the plan counted none.
- Fix: attempts 4 and 5 together; 2% inside each edge on the extraction.
- Left: a narrower switch has more on-resistance in the bands that switch
  it in; the least amplitude stays above the 0.3 V row (figures above).

## Extracted netlists: one transistor a finger
- Seen: Magic's extraction gives each finger its own transistor, so the
  tune bench ran hundreds of BSIM4 instances where the schematic has a
  few with m, about 20 times slower on a tune point (scratch run, tt).
- Fix: layout/merge_fingers.py folds fingers of one model, size and nets
  into one instance with m, keeping every capacitor and the total
  junction area; the configurations simulate the folded netlist.

## Benches with the loop filter: vctrl settles slower than the 12 ns rule
- Seen: with vctrl through the filter's last section (500 ohm, 20 pF),
  the frequency windows spaced by 12 ns did not agree in startup, duty and
  pushing; a 250 ns run (band 00 at 0.8 V, tt and ss_cold, scratch) showed
  vctrl and the gates settling more than twice as slowly (their time
  constant: datasheet, Settling).
- Cause: r3 times c3 plus the pin's own capacitance (bench cin), with the
  gate resistors behind it.
- Fix: those three benches state 30 ns as their slowest time constant;
  the tune sweep keeps vctrl stiff and stays at 12 ns.
- Later fix (commit d13bf2c, for CI's budget): duty and pushing close a
  switch across r3 for the first 40 ns, so start-up's charge on the
  varactors goes to the stiff source at once; from 40 ns on, the windows
  see the real section. They state 12 ns and run 90 ns instead of 200
  (duty 49.68% at 2399.8 MHz, tt; pushing 15.8 MHz/V, ss_hot; `signoff
  sim` of each, scratch runs of 2026-12-25 on the tree of commit bd991f1,
  with the gate resistors halved). startup keeps
  30 ns: its row is the start-up itself, through the section.

## Make deleted the drawn layout
- Seen: after `make layout`, build/layout/*.gds was gone and the
  configurations' DRC and LVS found no layout.
- Cause: make treated the gds as an intermediate of the extraction rule
  and removed it after the extraction.
- Fix: `.SECONDARY:` in the Makefile keeps every intermediate.

## tail_mirror: pushing 79 MHz/V at ss_cold
- Seen: on the extracted core, pushing was 79.1 MHz/V at ss_cold against
  the 60 limit (27.0 at tt, 41.4 at ss_hot; clean `signoff run`, scratch,
  before this fix).
- Cause: the tail of 92 units at 4.5 mA ran near the edge of saturation
  at ss_cold and 1.685 V, so its current followed vdd; the 300 um enable
  switch took another 22 mV of the headroom.
- Attempts, band 00 at 0.8 V, ss_cold, `signoff sim ... pushing`
  (scratch): switch 600 um, 58 MHz/V; the PMOS gate bias at 0.25 of the
  common mode, 65; both, 47.6; tail length 0.5 um, 41; tail x1.5 with
  the 600 um switch, 37.4; tail x2 with the 600 um switch, 28.7; an
  ideal tail current, -13.8.
- Fix: tail x2 (184 units, eight 552 um parts) with the reference x2
  (8 units, r_a 1.5 kohm) so the tail's Vsg and the ratio stay, the
  switch 600 um, the enable dummy x2 (44 units) and its buffer x2, and
  the ladder leg x2 (40 units). The ladder leg copies the reference's
  Vsg per unit; left at 20 units it fell to 0.77 mA at ss_hot (0.98
  before; operating point of tail_mirror alone, scratch), the taps drew
  together and the Kvco ratio at ss_hot rose from 1.23 to 1.65 (tune
  bench, scratch). `signoff sim signoff/alyon.toml pushing` on the
  extracted core: 42.3 MHz/V at ss_cold, 17.4 at ss_hot, 16.7 at tt
  (scratch runs of 2026-12-24 on this change; 28.3, 6.8 and 10.0 with the
  ladder leg left at 20 units). Core bench: tail Vsd 0.357 V at ss_cold,
  conductance 15.23 mS at ss_hot and 14.93 at ff_hot.
- Left: the tail's area doubles (schematic block, not drawn yet), and its
  drain capacitance on the tail node grows. pb's capacitance doubles with
  it and the tail gate settles more slowly; at ss_hot it is slower than
  the 12 ns that the tune bench states (datasheet, Settling).

## tune: a settled point failed the settling rule
- Seen: band 00 at 0.35 V, ff_cold, failed as not settled: windows at
  2.778222, 2.778227 and 2.778211 GHz, the last step 5.8 ppm against
  the rule's 5 ppm noise floor, so the data's decay ratio came out above
  one (tune bench, extracted core, scratch run of 2026-12-24). Band 00
  at 0.25 V, tt, failed the same way with steps of -4.4 and -5.1 ppm.
- Cause: the solver, not the circuit. The same point run to 170 ns in
  20-cycle windows (scratch) kept a +-3.7 ppm wobble with a 30 ns period,
  the beat of the 359.94 ps period against 72 steps of 5 ps. Cubic
  instead of linear crossing interpolation left it as it was; a 2.5 ps
  step cut it to +-1 ppm, reltol 1e-4 to +-2 ppm at 1.8 times the run
  time, reltol 3e-4 to +-0.7 ppm with a clean monotonic approach at
  about 1.4 times; the gear method moved the frequency by 0.13%. The tt
  point, whose period is 73.001 steps, run to 200 ns at reltol 3e-4
  drifted by about 1.6 ppm per 12 ns with no bias node moving (tail,
  ladder top, ladder gate and mirror gate means steady to 0.1 mV), most
  likely the numerical oscillator pulling towards a whole number of steps
  a period (not shown further).
- Fix: the tune deck sets reltol 3e-4; the rule's tolerance and noise
  floor stay.

## CI over its time budget
- Seen: `.ci/run` on a clean clone of commit 5abaae7 took 2246 s and
  290 CPU-minutes on 8 cores, against 30 minutes and 180 CPU-minutes.
  signoff started the five tune corners together, each with four ngspice
  processes a band, so about 23 processes shared 8 cores.
- Cause: the tune sweep, 104 transients of 90 ns a corner, each about
  14.5 s alone (band 00 at 0.5 V, tt, scratch; the same on the schematic
  and the extraction, and at reltol 1e-3 and 3e-4), about 120 CPU-minutes
  on a quiet machine; the crowding added to every process's CPU time.
- Attempt 1 (commit 7e73646): tune at 70 ns a point, the settling
  rule's windows from 38 ns on; benches/tune.sh runs one band at a time
  under signoff run (the cores over five), four at a time from `make
  tune`; 6 ps steps instead of 5 (17% fewer points; the integration reads
  about 2e-4 lower); the duty bench finds its band from the four bands'
  middles (four runs of 40 ns instead of eight). Tune at ff_cold alone:
  f_low 2.1531 GHz (2.1535 at 90 ns and 5 ps), every point settled; duty
  at tt the same to 0.001% (scratch). `.ci/run` on a clean clone: 2039 s
  and 251 CPU-minutes, and 42 points each at ss_cold and ss_hot not
  settled: at Vctrl 1.0 V and above the windows stepped by about -90 and
  -35 ppm, the gates' 12 ns, and spread up to 1.8e-4.
- Attempt 2 (commit 1b5a67e): 90 ns again at ss, 70 ns at tt and ff.
  `.ci/run`: 2133 s and 264 CPU-minutes, and band 00 at 0.30 V, ss_hot,
  not settled (steps of -5.3 and -9.8 ppm): the 6 ps grid brought back
  the wobble of "tune: a settled point failed the settling rule".
- Attempt 3: the tune deck as before the budget work (90 ns, 5 ps, four
  bands at a time), with the duty search of attempt 1. `.ci/run` on a
  clean clone of commit 8733329: 2733 s and 349.5 CPU-minutes, every
  built row met.
- Attempt 4 (scratch runs of 2026-12-24 on commit 8d85396, tt and
  ss_hot, bands 00 and 11): one transient a band, Vctrl stepped 50 mV
  after each hold instead of a run from the operating point per point.
  The step's frequency change (up to 5e-3) follows the gates with 8 to
  10.5 ns (5 ns below 0.5 V, with a -50 ppm tail of about 15 ns): with
  45 ns holds the windows spread 6e-4 to 1.25e-3 (ss_hot, 1.4 to 1.5 V),
  so a hold needs about 75 ns, 17% less than 90 ns and the operating
  point (not adopted: it alone leaves the budget missed). A shaped step (2.07 times the step for 6 ns) left spreads of
  1.5e-4 to 3e-4 in 50 ns holds: one shape cannot match 5 to 10.5 ns.
  `.option bypass=1` ran 13% faster but the frequency drifted 5 to
  10 ppm per 12 ns, and 16 points at tt failed the settling rule. Kept:
  the tail's eight parts and two dummies as m-instances (8 fewer BSIM4
  instances, about 6% a run, same operating point) and the duty search
  over bands 01 and 10 only (at 0.85 V their middles lie at 2.374-2.484
  and 2.222-2.345 GHz over the corners, those of 00 and 11 at 2.560 and
  above and 2.228 and below: tune in `.ci/run` of commit 8733329); the fingers merged with mult as well as m
  (layout/merge_fingers.py), which the kit's mismatch needs. `.ci/run`
  on a clean clone of commit 1e41cb3: 2032 s and 258.4 CPU-minutes,
  every built row met (the README's results).
- Left open: the budget. A tune point cannot be shorter than the settling
  rule's 80 cycles (32 ns) plus the gates' relaxation; at about 75 ns a
  point the 520 points of the five corners are about 110 CPU-minutes
  alone, the other benches about 60, and a full machine runs each
  process 1.3 to 1.8 times slower than alone (scratch: eight copies of
  one deck at once, 1.3 times). The budget needs about half of today's
  CPU time. Faster gates would need a smaller R_g, which the network's
  Q >= 40 sets, and the lock sets the sweep's five corners.
- Attempt 5 (commits 8214a58, 2b8b8d9, a13b521, d13bf2c,
  bd991f1, a60106d, 94aa925). The unit first: a reference run, one tune
  point of commit 3db226c's netlists frozen in tests/cases/refrun, which
  `.ci/run` times (least of three) before anything else. Then:
  - CI's grid: 50 mV over the Kvco window 0.5 to 1.2 V and 100 mV outside
    it, 0.30 and 1.40 V included (19 points a band); `make tune` keeps the
    specification's 26.
  - One transient a band: vctrl stepped through the grid with 0.5 ns ramps
    (benches/tune.sh writes the schedule), each hold cut into a record of
    its own (meas.split), so each point carries over the settled state of
    the last and the kit is parsed four times a corner instead of 104.
    First hold 90 ns from the operating point, then 60 ns, 8 ns more from
    0.80 V, where segment 3's charge moves ltop and the ladder restores it,
    and 10 ns more after a 100 mV step: 1282 ns a band against 26 x 90.
  - The gate resistors halved (schematic and layout). The frequency now
    follows a 50 mV step with 4.2-6.4 ns below 0.8 V and 6.4-9.2 ns from
    it at tt, 4.9-6.6 and 8.5-10.3 ns at ss_hot (datasheet, Settling, run
    D). 50 ns holds left 23 of 76 points at ss_hot with spreads of 1.0e-4
    to 1.45e-4 (scratch `signoff sim ... tune --corner ss_hot`); 60 ns
    holds settled every point, the widest spread 52 ppm (band 00 at 1.20
    V, same run on commit a60106d). Then `.ci/run` on a clean clone of
    commit 94aa925 (SIGNOFF FAIL): band 00 at 0.60 V, ss_cold, not
    settled, windows at 2.628805, 2.628809 and 2.628827 GHz, the last step
    6.8 ppm against the 5 ppm noise floor after a step of 1.3, so the
    data's decay ratio came out above one. Cause: every step kicks the
    ladder taps by 4 to 11 mV through the segments' charge, and the ladder
    restores them with about 10.5 ns at ss_cold, against the gates' faster
    approach from the other side (a scratch run of that band to 410 ns
    with the taps' 5 ns means); each mV left on a tap is about 40 ppm
    (an estimate: a segment's share of Kvco, about 100 MHz/V, over 2.6
    GHz).
    Cutting the run's records to shorter holds (scratch) gave 4 such
    failures at 55 ns and 1 at 60 at ss_cold, none at tt or ff. Fix: holds
    of 70 ns (commit daf9b4e; `signoff sim` at ss_cold and ss_hot on it:
    every point settled, and where the approach turns the last step is at
    most 2.6 ppm, half the noise floor). Its cost in tank loss, the
    benches at every corner on bd991f1's circuit against 3db226c's (the
    runs of the tables below): the network's Q at 2.4 GHz (bench cvls,
    describing function) fell from 54-125 to 32-79 over Vctrl, the least
    at 0.2 V and ff_hot, below the 40 that first set R_g; the least tank
    amplitude 0.602 to 0.594 V at tt and 0.559 to 0.552 V at ss_hot;
    start-up 8.52 to 8.65 ns at ss_hot, 6.70 to 6.78 ns at tt; the
    phase-noise estimate 0.1 to 0.9 dB better (-109.4 to -109.9 dBc/Hz at
    ff_hot), since the gate FM term falls with R_g's noise.
  - The settling tolerance stays 1e-4, from an error budget. A point's
    error after the rule is at most 1e-4 (spread and projected drift). A
    Kvco takes two points 50 mV apart, so its error is at most 2e-4 over
    the relative frequency step, and the ratio's is the sum of its least
    and greatest Kvco's. From the Kvco table of the CI run of commit
    93368ab: in band 00 at ff_cold, the worst ratio (1.849, 19% under 2.2),
    the least Kvco 188.4 MHz/V moves 2.72 GHz by 3.5e-3 a step and the
    greatest 348.3 moves 2.79 GHz by 6.2e-3: 5.8% and 3.2%, 9.0% in all,
    about half the margin; in band 11 at ff_hot, with the least Kvco of
    all (101.7 MHz/V, ratio 1.66, 33% under 2.2), 8.7% and 5.2%, 13.9%.
    The coverage edges take one point: 1e-4 of 2.2 GHz is 0.22 MHz,
    against the least margin, the overlap of 11.5 MHz at ss_hot (2%). The
    measured spreads, at most 52 ppm, are about half the bound, and the
    last window's own error is smaller still. A tolerance of 2e-4 would
    have allowed 18% on a margin of 19%.
  - Faults on short benches: bank_bit0_size is caught by a new ac bench of
    the band bank, bank, whose row holds the capacitance step of bit 1
    over that of bit 0 to 1.94-2.06 (2 by units; 2.0002 at tt, 1.994 to
    2.007 over the corners); the slip gives 0.948.
  - duty and pushing: the filter section's source held stiff by a switch
    for the first 40 ns, runs of 90 ns instead of 200 ("Benches with the
    loop filter"); duty's probe of band 10 skipped when band 01's middle
    lies within 50 MHz of 2.4 GHz (the middles of 01 and 10 at 0.85 V lie
    at least 139 MHz apart at every corner in the tune of the CI run of
    commit 8733329), a 40 ns run fewer at tt and in each sample.
  - Looked at and not adopted: a value extrapolated from the three
    windows' trend. On the 60 ns holds at ss_hot cut to 40, 45 and 50 ns
    (scratch), the extrapolation from the data's decay ratio missed the
    full hold's value by up to 45, 185 and 440 ppm, since a ratio taken
    from steps in the noise is close to one. Merging devices: the
    oscillator's netlist has no parallel kit devices or cells left that a
    bench could fold without changing the circuit (the fingers are folded
    since attempt 4).
  - CPU seconds of each bench, fault and configuration under
    `/usr/bin/time`, `signoff sim signoff/alyon.toml BENCH --corner C`
    (or `signoff run` of a configuration, pytest for the unit tests):
    before on commit 3db226c, after on the circuit of commit a60106d
    (tune with 60 ns holds, before the 70 of daf9b4e, which add 14% to
    its simulated time; duty before its probe skip of 94aa925). Scratch runs of 2026-12-25 on
    one 8-core machine, three jobs at a time beside one tune run of four
    processes, where the reference run took 19.7 to 21.0 CPU-s; tune was
    run at tt and ss_hot, its slowest corner, and the other three corners
    are taken at their mean; every other bench at each corner it runs at
    in CI (cvls, a design bench with no row, is not run by CI). The load
    moved the CPU time of unchanged benches by up to 30% (startup, the
    configurations), so a ratio near one is noise.

| bench or item | CI runs it at | before: tt | before: slowest | before: CI's bill | after: tt | after: slowest | after: CI's bill | after/before |
|---|---|---|---|---|---|---|---|---|
| tune (ss_cold, ff_cold, ff_hot at the mean of tt and ss_hot) | 5 corners | 1950 | ss_hot 2159 | 10271 | 1074 | ss_hot 1421 | 6235 | 0.61 |
| duty (tt: nominal and 10 mismatch samples) | 5 corners, samples at tt | 162 | ff_cold 178 | 2209 | 86 | ss_cold 139 | 1913 | 0.87 |
| pushing | 5 corners | 351 | tt 351 | 1649 | 209 | ff_cold 218 | 983 | 0.60 |
| startup | 5 corners | 126 | ff_cold 165 | 713 | 157 | tt 157 | 708 | 0.99 |
| pnoise | 5 corners | 48 | ff_cold 65 | 272 | 54 | ss_cold 73 | 290 | 1.07 |
| cin | 5 corners | 11 | ff_cold 15 | 56 | 10 | ff_cold 16 | 59 | 1.06 |
| cv | 5 corners | 8 | ff_cold 8 | 38 | 6 | ss_hot 8 | 36 | 0.94 |
| bank (new) | 5 corners |  |  | 0 | 2 | tt 2 | 11 | 0.00 |
| idd | tt | 116 | ss_cold 145 | 116 | 130 | ff_cold 133 | 130 | 1.12 |
| core | ss_cold, ss_hot, ff_hot | 9 | ss_hot 10 | 28 | 9 | ff_cold 9 | 26 | 0.94 |
| ctrl | once | 5 |  | 5 | 5 |  | 5 | 1.07 |
| flow | once | 121 |  | 121 | 162 |  | 162 | 1.33 |
| configuration vco_core | once | 38 |  | 38 | 66 |  | 66 | 1.74 |
| configuration var_net | once | 82 |  | 82 | 108 |  | 108 | 1.32 |
| unit tests | once | 84 |  | 84 | 152 |  | 152 | 1.80 |
| fault tail_switch_polarity (core) | ss_hot, ff_hot |  |  | 18 |  |  | 18 | 0.99 |
| fault ctrl_ready_early (ctrl) | once |  |  | 5 |  |  | 5 | 1.07 |
| fault bank_bit0_size (before: tune; after: bank) | before tt, after 5 corners |  |  | 1950 |  |  | 11 | 0.01 |
| total | | | | 17656 | | | 10918 | 0.62 |
- Result of attempt 5: `.ci/run` on a clean clone of commit 4e60b6a
  (70 ns holds), with an empty HOME: SIGNOFF PASS for vco_core, var_net
  and the whole oscillator, 28.5 minutes of wall time and 200.2
  CPU-minutes on 8 cores, the reference run 14.39 CPU-s: CPU 835
  reference runs against 600, wall 119 against 124; that of commit
  0a6a90c (documents and the refitted model files since), SIGNOFF PASS,
  27.8 minutes and 196.7 CPU-minutes, reference run 13.88 CPU-s: CPU 850,
  wall 120. The run of commit
  94aa925 (60 ns holds, the one point at ss_cold unsettled) took 175.9
  CPU-minutes, 695 reference runs of 15.20 CPU-s. Against about 1,250
  before (the review's figure for 3db226c; the table's sum on this
  machine gives 17656 CPU-s, about 1,230 reference runs of 14.39 under the
  same load), CI costs
  about two thirds, not half.
- Left open after attempt 5: CI's CPU budget (signoff/pending,
  ci-budget). What is left is tune at 70 ns a point, which the taps'
  restoration sets at ss_cold, duty's mismatch samples, each a search
  and a 90 ns run, and pushing's eight 90 ns runs a corner. Not tried: a
  faster ladder (more current or less bypass, paid in power or tap noise,
  the larger phase-noise term already) and fewer runs of the duty search
  for the samples.
- Attempt 6, with power-down (15 more transistors in every oscillating
  bench, 13 in the IP and 2 in the pd driver, about +20% a simulated ns; "Power-down: a first cut that made
  every oscillating bench 28% slower"): idd, duty and startup at 10 ps
  steps ("Benches at 10 ps steps"), idd and the wake bench at every
  corner. Clean-clone `.ci/run` of commit c9efe32: SIGNOFF PASS, 30.3
  minutes and 211.6 CPU-minutes, reference run 14.11 CPU-s: CPU 900,
  wall 129, the wall budget missed; of the 30.3 minutes, 3.3 passed
  before the main run started (the reference run 0.9, the unit tests
  1.3, the layouts 0.2, the block configurations 0.9), mostly on one
  core. `make test` now runs the unit tests and the block configurations
  beside the main run: commit 9306344, SIGNOFF PASS, 26.5 minutes and
  199.2 CPU-minutes, reference run 13.11 CPU-s: CPU 911, wall 121.
  pushing at 10 ps read 14.24 MHz/V at tt against 15.62 at 5 ps (scratch,
  2026-12-25), 9% low, and stays at 5 ps. Then one driver for the tail
  switch and its dummy (two transistors fewer; failure note on the first
  power-down cut) and tune holds of 60 ns at ff (every point settled at
  ff_cold and ff_hot with the same figures to four digits, worst
  projected drift 7.6 ppm, scratch), about 5% by count: commit 2206f61,
  SIGNOFF PASS, 30.1 minutes and 227.9 CPU-minutes, reference run 14.50
  CPU-s: CPU 943, wall 125. That machine ran about 10% slower by the
  reference run, and each tune band took about 20% longer in wall time
  than in the run of 9306344, so the saving is inside the spread between
  runs. The clean-clone run of commit 1db3283 (the same circuit and
  benches, every figure equal) took 22.6 minutes and 169.6 CPU-minutes,
  reference run 12.84 CPU-s: CPU 793, wall 106; commit 51d3b27 (the
  same again, documents only) 763 and 103, and on another machine 18.5
  minutes and 135.8 CPU-minutes, reference run 11.43 CPU-s: CPU 713,
  wall 97. Left open: the 600 of the budget; six runs of one design
  spread from 713 to 943 reference runs, so the reference run does not
  follow the machine's slowdown under load.

## Model: an unconstrained fit with cancelling segments

- Seen: the first fit of the four-segment model (scratch, meas.model's
  first form on the tune tables of the CI run of commit 3c6277e) met
  every sweep point within 0.02%, but at tt, ss_cold, ss_hot and ff_hot
  two segments took swings of +-1e4 to +-1e10 pF at turn-on voltages far
  outside 0 to 1.5 V that cancelled each other: parameters no designer
  could read, and a C(V) free to turn over between the sweep points.
- Cause: with four free steps and free widths the least-squares problem
  is degenerate; nothing kept a swing positive.
- Fix: every segment's swing and each band's fixed capacitance are held
  at zero or above (non-negative least squares inside the fit), turn-on
  voltages to -0.2 to 1.7 V and widths to 0.03 to 0.43 V, three starts,
  the best kept; C(V) is then monotonic by construction. Same run: 0.0014
  to 0.0055% at the five corners, every parameter in pF or V of the
  circuit's size (datasheet, Model).

## Model: a disabled oscillator loop that Verilator cannot build

- Seen: the model's first oscillator stopped its clock loop with
  `disable` from the enable process; Icarus ran it, Verilator 5.046
  refused it ("disable isn't underneath a begin with name").
- Fix: each change of the enable condition counts up a generation; the
  clock loop runs while its generation is current and the enable process
  drives both clocks low at once. Both simulators give the same first
  edge and frequency (scratch bench, band 00 and 11 at 0.85 V).

## Fault: a bank slip that stopped the sweep instead of failing a row

- Seen: the first planted slip for the model, bit 1's MIMs drawn with
  twice the side (four times the area), made the tune bench at tt exit
  with an unsettled point (band 00, 1.30 V: 2.48700 to 2.48697 GHz over
  three windows, scratch `signoff sim ... tune --corner tt` on a patched
  copy of commit 11b4824): every tune row went unmeasured, which is a
  crash and no catch.
- Cause: an off bit's nodes take their DC through r_b (20 kohm) across
  their MIM; at four times the area that is about 50 ns, slower than the
  sweep's 12 ns rule.
- Fix: the planted slip copies bit 1's MIMs into bit 0 (twice its area),
  whose off-state time constant is bit 1's own; band 01 then steps as
  far as band 10 and coverage_overlap_tt fails at -110.4 MHz (same
  scratch bench), with every point settled.

## Power-down: a first cut that made every oscillating bench 28% slower

- Seen: the first power-down circuit added 24 transistors (a nand for the
  tail's enable, a timer of a current source, a MIM and two inverters, a
  transmission-gate bypass, pull-downs on tail and nx, and clk_buf's
  gate), 52 to 76 in the blocks; one tune point of the whole oscillator
  (the reference run's deck on these netlists, scratch, 2026-12-25) took
  20 to 24 CPU-s against 16 to 17 before, and instruction counts under
  callgrind over 6 ns of transient rose in proportion to the BSIM4
  instances: 13 idle dummies alone gave +12.5%.
- Cause: device loading is most of a time step and every instance is
  evaluated at every iteration, whatever its bias.
- Fix: 13 transistors in the IP, and 2 in each bench's pd driver. The
  input mirror's sources switched by one pfet (the pin released; the
  switch's drop lowers the pin by 11 mV at tt and 12 at ss_cold, bench
  idd), pb pulled to vdd (tail, ladder, reference and the dummy off at
  once), nx held at vss, one nfet bypass whose gate wk decays through
  1 Mohm into pd itself, clk_buf's on = en and not pd (an inverter and a
  nor). The tail's switch stays on with en high in power-down: with pb at
  vdd the IP drew 7.04 uA with en high against 7.71 with en low at
  ff_hot (the enable buffer's own leakage differs), so a nand would buy
  nothing. The first lean cut left nx at 0.2 V at ff_hot, fed by the
  input switch's 0.9 uA of leakage and mirrored into a further 1 uA
  through pb's pull-up (7.71 uA in power-down); nx's pull-down gave 6.71
  uA (bench idd, scratch, ff_hot). Remaining cost: about +20% a simulated
  ns (callgrind, 6 ns of transient: 3.005e9 to 3.594e9 instructions).
  Later the tail switch's inverter took e3, the dummy's driver, as its
  input (e2 was the same signal): two transistors fewer in the whole,
  the switch on about 0.4 ns later (start-up 8.39 to 8.81 ns at ss_hot,
  scratch), the core's conductance unchanged.

## Power-down: the released iref pin and an ideal sink

- Seen: a bench's ideal 50 uA source on iref, with the pin released in
  power-down, would drive the pin to any negative voltage, forward-bias
  the input devices' junctions and measure a current the IP does not
  draw.
- Fix: idd, wake and wake_osc sink 50 uA times min(1, v(iref) / 0.1 V),
  the same 50 uA above 0.1 V (the pin sits at 0.43 V or more), falling
  to zero at vss as a real sink's output device does. The other benches
  keep the ideal source, since pd is low there.

## Wake: the bypass must hold until pb has settled

- Seen: with no bypass (r_w shorted, scratch wake bench), pd falling to
  every tap within 5 mV took 16.97 us at ss_cold and 17.64 at ss_hot: the
  ladder gate filter's 200 kohm and 11 pF.
- Cause: the filter node lg follows r only as fast as that pole unless a
  switch shorts the resistor, and a switch that lets go before pb (the
  mirror gate, about 18 pF) has settled leaves lg's remaining error to
  the same pole (review J2).
- Fix: the bypass's gate wk is pulled to vdd in power-down and decays
  through r_w into pd once pd falls (r_w c_w about 3.6 us); the switch lets
  go gradually as wk nears lg plus its threshold. Swept in the bias-only
  wake bench (scratch, 2026-12-25, r_w's length scaled; time to taps
  within 5 mV, us):

| r_w kohm | ss_cold | ss_hot | tt | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | 16.97 | 17.64 | | | |
| 60 | 16.84 | 17.56 | | | |
| 125 | 15.54 | 16.78 | 13.50 | 10.78 | 11.31 |
| 250 | 1.42 | 13.38 | 10.45 | 8.79 | 10.34 |
| 375 | 0.37 | 0.63 | 0.40 | 0.34 | 8.38 |
| 500 | 0.35 | 0.46 | 0.34 | 0.28 | 2.00 |
| 1000 | 0.33 | 0.40 | 0.30 | 0.25 | 0.31 |

  ff_hot needs the longest hold (lg sits highest, 0.76 V, so the switch
  lets go at the highest wk), where 500 kohm already wakes in 2.0 us
  and 1 Mohm in 0.31 us. The bypass
  is fully off (wk under 1.0 V) 1.8 to 2.5 us after pd falls; a planted
  slip with r_w a tenth of its size (tests/faults/wake_bypass_short.patch)
  wakes in 13.8 us at tt.

## Benches at 10 ps steps: windows that wander

- Seen: pnoise's tank runs at 10 ps steps failed its settling rule at tt
  (windows 2.436452, 2.436454, 2.436432 GHz; scratch, 2026-12-25), where
  5 ps steps agree within a few ppm.
- Cause: at 10 ps the trapezoidal rule's error is four times larger and
  varies with the waveform, so 20-cycle windows wander by about 10 ppm,
  near the 1e-4 rule's noise floor.
- Fix: only benches whose figure is not a frequency settled to 1e-4 run
  at 10 ps: idd (current within 0.01% of 5 ps, tt), duty (49.085 to
  49.061 % at ss_hot) and startup (t90 8.380 to 8.392 ns at ss_hot).
  pushing at 10 ps read 38.955 MHz/V against 39.239 at ss_cold (0.7% low)
  and stays at 5 ps with pnoise and tune.

## Datasheet: ready after a power-up with pd low

- Seen: the datasheet said that ready means a clock settled in its band,
  and that reset's wake count covers a bias that may have been off. After
  a power-up with pd low the ladder settles through its gate filter as an
  unbypassed wake does (16.97 us at ss_cold, 17.64 at ss_hot, the scratch
  runs of "Wake: the bypass must hold until pb has settled"), far past the
  1.5 us count, so ready comes before the frequency has settled.
- Cause: the bypass's gate wk charges only while pd is high. The wake
  bench starts from a settled power-down and every other bench from an
  operating point, and the model gives clocks at the settled frequency
  T_WAKE_NS after its bias is in range, so nothing ran a power-up.
- Fix: the datasheet narrows ready, reset's wake count, the wake and the
  model to what holds; the circuit, controller and model are unchanged.
