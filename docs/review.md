# Review table

The findings of the design review of the plan (alyon-tank design review, R1
to R10) and of its second review (cases 1 to 4), each with the test or run
that covers it and its state. States are from the signoff run on commit 79affb9
(schematic netlists) unless said; "open" rows stand in signoff/pending with
their figure.

| finding | what it asks | test or run | state |
|---|---|---|---|
| R1 U-shaped segment C(V) | dC/dVctrl > 0 over 0.2-1.5 V at every corner; off segments' V_GB above flat band + 0.2 V | bench `cv`, row `cv_dcdv_min` (every corner) | dC/dV met at every corner, least 32.8 fF/V at ss_cold; V_GB rule open (case 3, pending) |
| R2 tap and threshold shifts add at the corners | top tap <= 0.757 V at tt; turn-on half-width >= 0.2 V; weights from corner C(V) runs | bench `tune` at all five corners, row `kvco_ratio` | met: Kvco ratio 1.28 (tt) to 1.87 (ff_cold); top tap 0.752 V at tt, 0.879 V at ss_hot |
| R3 tail leaves saturation at ss_cold | tail Vsd >= 0.2 V at ss_cold while oscillating | bench `core`, row `tail_vsd_ss_cold`; bench `pushing` at ss_cold | met: tail Vsd 0.583 V while oscillating at ss_cold; pushing 34.1 MHz/V at ss_cold |
| R4 capacitance budget | C_min 3.4 pF per side at tt, span >= 0.82 pF, LSB 0.57, MSB 1.14 pF | bench `tune` rows `coverage_*` at ff_cold and ss_hot | open: f_high 2.531 GHz at ss_hot; C_min over budget (band 00 at 0.3 V: 2.610 GHz at tt against 2.72 planned); overlap met, least 23 MHz at ss_hot |
| R5 amplitude is (2/pi) I_tail R_p | >= 0.3 V per side in every band and corner | bench `tune`, row `amplitude_min` (every point) | met: least 0.430 V per side (ss_hot) |
| R6 start-up gm | (gm_n + gm_p)/2 >= 13.5 mS at ss_hot | bench `core`, row `core_gneg_ss_hot`; bench `startup` band 11 | met: 14.2 mS at ss_hot; start-up 10.5 ns worst |
| R7 noise, settling and start-up | separate tail and ladder legs; ladder on in power-down; each noise term printed | `tail_mirror` (two legs, ladder always on); bench `pnoise` prints each term (an estimate); bench `startup` | built; the estimate misses -115 (stretch): -110.7 to -113.9 dBc/Hz, its FM terms upper bounds |
| R8 frequency settled only with the bias | a frequency only when windows agree; runs long enough | `meas` settling rule (three windows spaced by the slowest bias time constant, with projected drift), pytest `slow_chirp` cases | built; tests pass |
| R9 start-up passes a dead oscillator | kick at enable; envelope at enable < 10% of final; floor at half the computed amplitude | `meas.startup`, pytest `never-starting` case; bench `startup` | built; tests pass |
| R10 CI run time | one tt point timed; CI under 60 min on 8 cores | `.ci/run` prints its duration | met: the clean-clone CI run of commit e9bb885 took 2332 s (39 min) on 8 cores; tune, at 90 ns a point, takes about 29 minutes a corner with all corners at once |
| case 1 off-state bank switch stress | no device voltage above 1.95 V | row `bank_switch_vmax` from the tune bench (every point, every corner) | fixed: off nodes biased from the tank's own DC through R_b |
| case 2 settling accepts slow drift | windows a slowest time constant apart; projected drift | `meas` settling rule; pytest `slow_chirp` | fixed |
| case 3 tap plan vs flat band rule | top tap at ss_hot plus gate swing <= 0.8 V | `cv` runs; var_net's sizing notes | open: no tap plan meets the V_GB rule with a top tap above 0.3 V; dC/dV > 0 is held by weight instead (segment 0 on vss, large) |
| case 4 tuning grid | 0.2-1.5 V with the added points; monotonic 0.3-1.4 V; model check points in both gaps | bench `tune` grid (26 points), `meas.tune` monotonic check; model not built | grid and monotonic check fixed; model pending |
