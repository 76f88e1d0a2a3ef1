Review table
============

One row for each finding of the project's design review. R1 to R10 are in
its section "Design review of the plan". Cases 1 to 4 come from the second
review of the plan ("Cases from a second review of the plan"), and
section "Review of the first cut" refers to them. F1 to F8 are in
"Review of the first cut", G1 to G5 in "Review of the revised plan", H1 to
H16 in "Review of the finished design" and J1 to J5 in "Review of revision
3". Severity: blocking if the finding makes a locked row fail or hides a
failure; major if it hides a hazard from the user or makes a check unable
to fail; minor for style and documents. "Covered by" names the benches,
sign-off rows, [[fault]] entries and tests as read in the repository; a
figure names the run that made it. "open" says what is missing. For H1 to
H16 and J1 to J5 it gives the status instead: "done" or "partly done"
for a repair made since the review, with what covers
it, or "not built yet" with the signoff/pending key that lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A segment's C(V) is U-shaped (depletion slope, top segments in
       accumulation at low Vctrl). From tt to ss_cold at Vctrl 0.3-0.5 V,
       dC/dVctrl nears zero or turns negative: the band reverses and Kvco
       falls.
     - blocking
     - Segment 0 sits on vss and is the largest, so its inversion slope
       outweighs the upper segments' accumulation. Weights and taps come
       from C(V) runs at the corners (the failure notes, "Coverage"). The
       V_GB rule is withdrawn (case 3, F7).
     - Bench cv, row ``cv_dcdv_min`` (signoff/alyon.toml,
       signoff/var_net.toml; small-signal, without the tank swing). Bench
       tune fails a band that does not fall strictly over 0.3-1.4 V
       (tests/test_meas.py).
   * - R2
     - Tap spread (res corner, temperature) adds to threshold spread. At
       ff_hot the Kvco window runs past the last turn-on and the Kvco
       ratio goes well over 2.2.
     - blocking
     - Taps and weights set again from the corner C(V) runs. The same
       50 uA reference at every corner, stated in the datasheet as an
       input requirement. Open: no bench prints the 0.2 V turn-on
       half-width.
     - Bench tune at all five corners, rows ``kvco_ratio`` and
       ``kvco_ratio_tt`` (stretch ``kvco_ratio_typ``).
   * - R3
     - At ss_cold, Vgs_n + Vsg_p leaves the tail too little of the 1.71 V
       supply. The tail leaves saturation, a 25 mV supply step moves the
       core current and pushing goes over 60 MHz/V.
     - blocking
     - Tail Vsd of at least 0.2 V at ss_cold is a hard budget. The PMOS
       pair is AC-coupled and biased at 0.4 of the tank's common mode.
       The tail was doubled in width at the same current when pushing
       reached 79 MHz/V at ss_cold on the drawn core (the failure notes,
       "tail_mirror: pushing").
     - Bench core, row ``tail_vsd_ss_cold``. Bench pushing, row
       ``pushing`` (every corner).
   * - R4
     - The plan's fixed capacitance, varactor span and bank steps could
       not cover 2.20 to 2.60 GHz: band 11 at 1.4 V stayed above the low
       edge.
     - blocking
     - Budget redone in the plan. The C_min pad was later withdrawn (F7)
       and F1 carries the capacitance question.
     - Bench tune, rows ``coverage_low``, ``coverage_high``,
       ``coverage_overlap`` and their typical-corner copies.
   * - R5
     - The current-limited amplitude, (2/pi) I_tail R_p per side, is well
       under the 0.6 V the plan assumed and varies with R_p from band to
       band. Turn-on widths, buffer input and the Leeson term were sized
       on the wrong value.
     - major
     - Sizing uses the computed amplitude and its spread, at least 0.3 V
       per side in every band and corner. The start-up floor is half the
       computed amplitude.
     - Bench tune, row ``amplitude_min`` (every point, either side;
       tests/test_meas.py).
   * - R6
     - The start-up margin was sized on too small a loss. Band 11 at
       ss_hot loses more than the planned margin covers.
     - blocking
     - (gm_n + gm_p)/2 of at least 13.5 mS at ss_hot and 1.71 V, with the
       core sized for it. ff_hot added, where the drawn core's net
       conductance is least.
     - Bench core, row ``core_gneg_ss_hot`` (signoff/alyon.toml: ss_hot,
       ff_hot; signoff/vco_core.toml: ss_hot, extracted core). Bench
       startup (bands 00 and 11), row ``startup``. [[fault]]
       tail_switch_polarity.
   * - R7
     - Ladder, mirror and gate-resistor noise at 1 MHz exceeded the control
       path's budget. A filter slow enough to help would break the 100 ns
       start-up row on a gate shared with the tail.
     - blocking
     - The tail and the ladder each have their own mirror leg. The ladder
       leg's gate is filtered and the leg stays on with en = 0. Noise
       budget split again. ``ready`` must count the ladder's settling.
     - Bench pnoise (tank, gate and tap terms; stretch row
       ``phase_noise``). Bench startup, row ``startup``. ``ready``:
       rtl/alyon_ctrl.sv raises it 200 ns after enable or a band change,
       and row ``ctrl_bench`` holds it to each corner's start-up plus
       75 ns (no failed check in the clean-clone CI run of commit
       93368ab). The ladder leg stays on with en = 0, so an enable has no
       ladder settling to count. Open: after a power-up with pd low nothing
       waits for the ladder leg's gate filter; the wake count covers a
       wake from power-down only (datasheet, Controller and flow).
   * - R8
     - A frequency was taken once the amplitude settled while the gates
       and taps were still moving, so the Kvco ratio and pushing could be
       wrong either way.
     - blocking
     - A frequency counts only once settled: three 20-cycle windows spaced
       by the slowest bias time constant must agree, and the projected
       drift must stay, within 1e-4. Each measurement is given that time
       constant. tune kicks the tank at t = 0 so that only the bias
       settles.
     - tests/test_meas.py (slow chirp, slowly settling tune point).
       Benches tune, startup, duty, pushing, idd and pnoise use the rule.
   * - R9
     - An imbalance set at t = 0 decayed while en = 0. An oscillator that
       never started gave a flat envelope near zero, no guard fired, and
       t90 came out negative.
     - blocking
     - Kick at the enable edge; t90 searched only after enable; envelope
       at enable under 10% of final; final amplitude above half the
       computed amplitude; run at least 3 x t90.
     - tests/test_meas.py (never-starting case, stored and in full
       precision; oscillation under the floor). Bench startup, row
       ``startup``.
   * - R10
     - The planned transients over five corners on the extracted netlist
       overran the CI time budget before extraction, DRC and faults.
     - major
     - Runs start near the settled state. tune later grew to 26 points a
       band (case 4) and runs one ngspice process a band (G3). .ci/run
       prints its wall and CPU time.
     - Open, out of reach after five attempts: CI's CPU time is 835
       reference runs against 600 (clean-clone CI of commit 4e60b6a,
       SIGNOFF PASS; its wall time, 119 against 124, is met), with tune
       one stepped transient a band on CI's 19-point grid and no fault
       rerunning it (signoff/pending, ci-budget; the failure notes, "CI
       over its time budget"). H1 carries it.
   * - Case 1
     - Off-state band switches: with the off nodes pulled to vdd, a node
       carrying most of the tank swing would peak above the kit's 1.95 V
       rating at ff. In the on state, without pull-downs, the tank's
       common-mode ripple reached the switch nodes.
     - major
     - Each off node takes its own tank node's DC through a resistor
       across the MIM. It sits at the tank's common mode with no settling;
       a fixed vdd/2 bias settled too slowly. Small pull-downs hold the
       on-state nodes.
     - Bench tune (largest voltage across any switch terminal pair, every
       point), row ``bank_switch_vmax``.
   * - Case 2
     - Settling: two adjacent 20-cycle windows cannot see a drift with a
       microsecond time constant, so a moving frequency passed as settled.
     - blocking
     - The rule of R8, with 1% for the start-up amplitude. The slow nodes
       it then found (bank bias, ladder taps, tail gate) were each fixed
       at their cause (the failure notes, "Frequency settling").
     - tests/test_meas.py: a 1 us time constant with a 1.2% error fails
       at a stated 1000 ns and at 5 ns. A start-up amplitude that is still
       rising fails.
   * - Case 3
     - Tap plan: with this kit's varactor C(V), no tap plan with a useful
       top tap keeps every off segment 0.2 V above flat band at Vctrl
       0.2 V. The plan's flat-band rule cannot be met.
     - blocking
     - Its purpose is kept instead: segment 0 on vss, large and loosely
       coupled, keeps dC/dVctrl positive over 0.2-1.5 V. The rule itself
       is withdrawn from the architecture (F7).
     - Bench cv, row ``cv_dcdv_min`` at every corner.
   * - Case 4
     - Tuning grid: 17 points reached neither 0.2 nor 1.5 V and skipped
       0.3-0.5 and 1.2-1.4 V, so a reversal there could pass.
     - blocking
     - tune runs 0.20 to 1.40 V in 50 mV steps plus 1.50 V (26 points a
       band). It fails a band that does not fall strictly at every step
       from 0.3 to 1.4 V, and fails on a missing or extra point. The
       model's check covers every sweep point (G1).
     - Bench tune. tests/test_meas.py (non-monotonic band, missing and
       off-grid points). The model's check: the tune bench's post script
       (meas.model), row ``model_freq`` on every sweep point;
       tests/test_model.py (missing band, non-monotonic band, too few
       points).
   * - F1
     - The top edge missed at ss_hot: f_high 2.531 GHz against 2.60
       (signoff run on commit 79affb9, schematic). Extraction lowers it
       further.
     - blocking
     - Core at a higher current with narrower pairs, varactor network
       weighted again, bank steps rebalanced (the failure notes,
       "Coverage"). No row holds the 2% margin at each edge.
     - Bench tune, rows ``coverage_low``, ``coverage_high`` and
       ``coverage_overlap``, every corner, extracted core and varactor
       network: f_high 2.667 GHz at ss_hot, f_low 2.154 GHz at ff_cold
       (``signoff sim ... tune`` on commit fd167cd). The least low-edge
       margin is at ff_hot, f_low 2.167 GHz (1.5%), under the 2% aimed
       at ff_cold; no row holds it.
   * - F2
     - The vctrl pin's capacitance at 1 MHz is large, moves over the
       tuning range and was not stated. A loop filter's last pole falls
       by an order of magnitude. Benches drove vctrl from an ideal source,
       so nothing showed it.
     - major
     - startup, pushing and duty drive vctrl through the loop filter's
       last section (500 ohm, 20 pF). Bench cin prints the pin's
       capacitance, with a 15 pF stretch target. The datasheet states the
       filter section and the pin's admittance.
     - Bench cin (prints cin_min_pf and cin_max_pf), stretch row
       ``vctrl_cin_max``.
       Benches startup, pushing and duty. The model states the pin's
       capacitance (parameter C_IN_PF; datasheet, Model).
   * - F3
     - Standby current: with en = 0 the reference and the ladder leg keep
       drawing current, and nothing stated it.
     - major
     - Bench idd prints it from a transient with en = 0 and voids the run
       if that current has not settled. The datasheet states it.
     - Bench idd prints idd_off_ma; no row bounds it.
   * - F4
     - Netlists were essays: long headers, history, scratch runs (one with
       a machine path), references to scripts not in the repository, ruled
       lines.
     - minor
     - House style: a netlist starts at its .subckt line, with reasons for
       sizes beside the devices and history in the failure notes. A size
       that rests on a script needs the script committed as a bench, or
       the claim goes.
     - Open: nothing checks it; only reading keeps it.
   * - F5
     - The measurement tests could not fail where they should. A Kvco
       ratio from the first and last interval passed, worst cases sat in
       one position or order, the 3 x t90 rule was never reached and
       pnoise had no test.
     - major
     - Kvco laws with interior extremes in both orders; worst cases first,
       last and in the middle, on either tank side; the 3 x t90 rule
       reached; pnoise terms against known inputs; garbled noise files
       fail.
     - tests/test_meas.py.
   * - F6
     - No mismatch run and no crossings run; neither was built or listed.
     - blocking
     - Locked row ``duty_mismatch``, 10 fixed-seed samples at tt.
       Crossings outside CI (slow and cold at the high supply, fast and
       hot at the low supply, passives against transistors), each case
       mended into a row or listed.
     - Bench duty, row ``duty_mismatch``: 48.86 to 50.60% over the 10
       samples at tt on the extracted core (clean-clone CI run of commit
       93368ab). Crossings: run by hand on commit fd167cd, every row met
       (the document "Crossings outside the specification's corners").
   * - F7
     - The plan's flat-band rule (case 3), the C_min pad and the tail range
       were withdrawn or revised in the architecture, but their pending
       rows stayed.
     - minor
     - Their pending rows are removed. F1 carries the capacitance question.
     - None needed (documents): signoff/pending lists none of them.
   * - F8
     - The documents were in two folders, and the review table was prose
       here and a table elsewhere.
     - minor
     - One doc/ folder; this table.
     - This table; the README points to doc/.
   * - G1
     - As first revised, the model row judged only points outside the fit,
       and only a fitted model that is never shipped. A fit more than 1%
       off at a fit point would pass.
     - blocking
     - The figure is the worst error over every sweep point from 0.3 to
       1.4 V, fit points included. A project row holds each corner's
       committed parameter file to the same sweep.
     - Locked row ``model_freq``, project row ``model_committed_err``,
       every corner, in the README's CI run.
   * - G2
     - A circuit fault planted in a drawn block's schematic changes nothing
       the benches simulate, since vco_core and var_net run from their
       layouts. Such a fault cannot fail.
     - major
     - Circuit slips go into blocks that stay schematic and aim at short
       benches or one-corner rows. Layout slips go into the layout
       scripts.
     - [[fault]] tail_switch_polarity (tail_mirror, row
       ``core_gneg_ss_hot``). [[fault]] core_mim_via_missing (layout
       script, fails lvs; signoff/vco_core.toml). Both caught in the
       README's CI run.
       [[fault]] bank_bit0_size (band_bank, row ``bank_step_ratio`` of
       the bank bench, an ac run at each corner) and ctrl_ready_early
       (rtl, row ``ctrl_bench``).
   * - G3
     - A real filter on vctrl in the tune sweep would set each point's
       settling, several times a point's run.
     - blocking
     - tune holds vctrl stiff, as the locked loop's filter capacitor does.
       startup, pushing and duty take the filter section. tune runs one
       process a band. A fault that reruns the sweep stays at one corner.
     - Benches tune, startup, pushing and duty; tune now runs one
       transient a band with vctrl stepped, and duty and pushing hold
       the section's source stiff for their first 40 ns. No fault reruns
       the sweep: bank_bit0_size is caught by the bank bench (H8).
   * - G4
     - The controller's ready count was checked at one corner only, so a
       count too short at another corner would pass.
     - blocking
     - Its bench runs around every corner's committed model parameters,
       with start-up from the startup bench at each corner.
     - Row ``ctrl_bench``: bench ctrl runs the controller around each
       corner's committed parameter file and holds ready to that corner's
       T_START_NS plus 75 ns.
   * - G5
     - The plan's wording could be read two ways: which points the
       model is checked on, a row that "may" exist, a target inside a
       list of gates.
     - minor
     - Wording fixed in the plan. The model is checked on every
       sweep point (G1); the pin capacitance target is a stretch row
       (``vctrl_cin_max``).
     - None needed (wording). Model rows ``model_freq``,
       ``model_committed_err`` and ``model_kvco_ratio``.
   * - H1
     - CI costs about 1,250 tune points: 1431 s and 122.7 CPU-minutes
       in the review's clean-clone CI of commit 3db226c, about 150
       minutes on a 2-core machine against CI's limit of 120.
     - major
     - A budget in reference runs, at most 600 of CPU and 124 of wall
       time on 8 cores, with the split per bench and corner measured
       before and after.
     - Partly done: the unit (tests/refrun.sh, timed first by .ci/run,
       which prints CPU and wall time in minutes and in reference runs)
       and the split per bench before and after (failure notes, "CI over
       its time budget", attempt 5). Clean-clone CI of commit 4e60b6a:
       SIGNOFF PASS, 835 reference runs of CPU against 600 (open:
       pending key ``ci-budget``) and 119 of wall time against 124 (met);
       of commit 0a6a90c, 850 and 120.
   * - H2
     - The var_net ladder's 1.0 mA runs through single via2 stacks,
       about twice the kit's rating, and vco_core's 4.5 mA through
       two-cut via2.
     - major
     - Every DC path sized to the kit's per-cut and per-width rating at
       100 C, with a table in the datasheet.
     - Not built yet: pending key ``current-ratings``.
   * - H3
     - The model gives a zero-width clk_p edge at enable, a clock for
       an unknown band code or en, and oscillates at vdd = 0.
     - major
     - Unknown or out-of-range inputs give unknown clocks, no
       zero-width edge, a model bench case each.
     - Done: model/alyon_vco.sv takes pd; with pd = 0 an unknown en, b1
       or b0, vdd under 1.6 V or iref under its threshold give unknown
       clocks; one process owns the clocks, so no edge races the
       enable. benches/model_cases.sv holds 20 cases with their answers,
       run by the ctrl bench at every corner's parameters (row
       model_cases); the model before the change fails 19 of them.
   * - H4
     - The datasheet says the model runs in Verilator, and ``verilator
       --lint-only`` fails on it (WIDTHEXPAND, ZERODLY).
     - major
     - Lint clean, or claim only Icarus. CI runs what is claimed.
     - Done: the ctrl bench runs ``verilator --lint-only -Wall --timing``
       on the model and prints its warnings (row model_lint, 0 with
       verilator 5.046 and 5.032 here); one waiver in the source,
       ZERODLY around the clock's waits, each of which is at least
       1 fs.
   * - H5
     - The flow bench reads only error lines: slew, capacitance and
       fanout violators pass unread, one typical SPEF serves both
       corners unstated, and a stale run folder is only checked to
       exist.
     - major
     - Violation counts as figures with rows at zero, parasitics per
       corner stated, a stale or missing report fails.
     - Done: the flow bench prints slew, capacitance and fanout
       violations at each corner from the final STA (rows at zero;
       fanout against the constraint file's limit of 10, a project
       choice, since the kit's Liberty sets none), fails on a missing
       section, an unread line or a result older than the run, and
       states its parasitics: one SPEF from OpenRCX serves both corners,
       as the platform has one rule set (stated, not repaired);
       tests/test_flow.py.
   * - H6
     - 29 of 51 single-line mutants of meas/ pass every test. A sweep
       table cut inside its last number still gives model figures, and
       a NaN Vctrl ends in a traceback.
     - major
     - Known-answer tests for each kind of mutant; truncated tables
       fail.
     - Done: tests/test_meas_known.py, 46 known-answer tests, one or more
       for each kind H6 lists (coverage edges and overlap at fixed
       points, the monotonic check at a band's top, >= against >, least
       samples and periods, the settling spread, the supply's current,
       the amplitude's window, start-up's limit and window, pushing's
       supplies and the model's pushing sign, the model error's sign and
       the committed file's error, NaN and repeated model points, the
       duty tolerance, tables cut inside a number or after whole rows, a
       NaN Vctrl); all pass, no listed miss. The mutation run was not
       repeated.
   * - H7
     - No power-down: with en = 0 the IP draws 1.45 mA, the reference
       and the ladder leg (bench idd, clean-clone CI run of commit
       93368ab).
     - major
     - A pd pin and mode.
     - Done: pd, the last port of alyon_vco, tail_mirror and clk_buf;
       rows pd_current_tt (1 uA), pd_current (20 uA), pd_taps_max and
       wake_time (1.0 us); bench idd prints active, standby and
       power-down currents from transients, bench wake the bias-only
       wake; make wake-osc the oscillating one (figures: datasheet,
       Modes, from the clean-clone CI run of commit 2206f61 and scratch
       make wake-osc runs).
   * - H8
     - The fault bank_bit0_size reruns the tune sweep at tt, about 25
       CPU-minutes.
     - major
     - Faults aimed at short benches or one-corner rows of a few
       transients.
     - Done: bank_bit0_size fails row ``bank_step_ratio`` (bench bank,
       an ac run of band_bank at 2.4 GHz, 2 CPU-s a corner; the slip
       gives 0.948 against 1.94-2.06).
   * - H9
     - signoff/crossings.toml is a configuration in signoff/ that CI
       does not run, while the check reads every configuration there.
     - major
     - Move it out of signoff/, or run it.
     - Done: benches/crossings.toml, run by ``make crossings`` outside
       CI, with its figures in doc/crossings.md.
   * - H10
     - Documents disagree or name no run: time constants with two
       values each, this table's F6 figures and R7 stale, DRC and LVS
       claimed in the README for a run where the datasheet said they
       were not in it, the iref pin voltage from an unnamed scratch
       run, limits named after the request that set them instead of as
       the specification's.
     - minor
     - One value a constant, every figure with its run, the project's
       own terms.
     - Done: the bias time constants once, in the datasheet's Settling,
       with the runs that gave them, the varactor gates' after the
       resistors were halved included (run D); F6 and R7 with their run;
       the datasheet and the README agree on DRC and LVS; the iref pin
       voltage printed by the idd bench (0.611 V at tt in the CI run of
       commit 4e60b6a); the pending list's figures from that run; every
       limit named as the specification's.
   * - H11
     - layout/merge_fingers.py keys devices by name alone and copies
       '+' continuation lines as they are, so two subcircuits with
       equal device names would merge wrongly.
     - major
     - Key by subcircuit, read continuations, a test.
     - Not built yet: pending key ``merge-fingers-key``.
   * - H12
     - The datasheet leaves a PLL designer to simulate: no worked loop
       filter, no phase noise at other offsets, no iref or inductor
       tolerance, no clock edge rate or skew, no pin direction.
     - minor
     - The PLL pages.
     - Not built yet: pending key ``pll-pages``.
   * - H13
     - The phase-noise estimate's FM terms are upper bounds (the whole
       Kvco times the largest gate or tap noise; the tap term uses ltop
       though segment 3 is off at 0.8 V), so the stretch row's figure
       is pessimistic by an unknown amount.
     - minor
     - A per-segment estimate.
     - Not built yet: pending key ``pnoise-per-segment``.
   * - H14
     - House style: most netlist comments are sentences with colon
       chains, every netlist and Tcl script opens with a summary, the
       duty deck carries an essay, the datasheet opens with provenance.
     - minor
     - A style pass on each file that later work touches.
     - Not built yet: a style pass on each file that later work
       touches. Nothing checks it; only reading keeps it (F4).
   * - H15
     - A newcomer's first commands: ``make test`` stops without pytest;
       ``make tune`` runs at TEMP=500, drops an empty TEMP, starts with
       PDK_ROOT unset and empties the last run for a refused corner;
       ``make pnoise-est`` never says estimate; ``make model-check`` at
       tt rewrites the committed file's last digits.
     - major
     - ``make test`` installs what it needs as .ci/run does; the
       targets refuse a bad corner, supply, temperature or a missing
       kit before any run; each target prints its labelled figures; a
       model check leaves the tree clean unless the parameters moved
       beyond their printed digits.
     - Done (commits 1f2604f, 4e49d3b): ``make test`` makes build/ci-venv
       with numpy and pytest as .ci/run does; the simulating targets
       refuse a bad or empty CORNER, VDD or TEMP and a missing kit before
       any run; ``make pnoise-est`` labels its figures as estimates; rows
       named for tt are left out at another corner; ``meas.model
       --model-check`` leaves the file byte for byte unless a parameter
       moved beyond its last printed digit. ``make tune`` at tt on
       commit a60106d's circuit (scratch run of 2026-12-25) printed the
       four bands' tables first, then the rows, then the whole log's
       path, which keeps the bank stress lines.
   * - H16
     - The datasheet leaves a PLL designer to guess the sign of Kvco
       and so the charge pump's polarity, the supply and standby
       currents at corners other than tt, and how to choose a band.
     - minor
     - With the PLL pages.
     - Partly done: the datasheet states Kvco's sign and the charge
       pump's polarity, and the supply, standby and power-down currents
       at every corner; how to choose a band stays with the PLL pages
       (pending key ``pll-pages``).
   * - J1
     - The listed levers do not reach 150 CPU-minutes: 19 points with
       75 ns holds is about 77 CPU-minutes of tune, the other benches
       about 60, an oscillating wake bench 57 more, and a
       tenth-of-margin error budget would lengthen the holds.
     - major
     - The wake check in CI is bias-only and the oscillating wake a
       make target; settling errors stay well inside the least margin;
       the measured split comes first; ci-budget stays pending with the
       best figure if the budget is still missed.
     - Done as far as the budget allows: the wake bench is bias-only
       (about one reference run a corner) and make wake-osc runs the
       oscillating wake outside CI; the settling tolerance stays 1e-4 with its
       error budget in the failure notes (at most about half the least
       Kvco-ratio margin); the split was measured first; ``ci-budget``
       stays pending with the best figure, 835 reference runs (H1).
   * - J2
     - The wake figures were wrong: the ladder leg's gate filter is
       slower than the 1.8 us stated, pb takes about 260 ns to settle
       within 10 mV, and a bypass of 30 to 300 ns leaves the wake at 9.9
       to 16.5 us (the review's scratch checks).
     - major
     - The bypass holds at least 600 ns at ss_cold, timed by the
       controller through a pin or by an internal delay sized for the
       slowest corner; a bias-only wake run sweeps it.
     - Done: a bypass nfet across the filter resistor whose gate decays
       through 1 Mohm into pd, so that it lets go 1.8 to 2.5 us after pd
       falls, after pb has settled; swept in the bias-only wake bench
       (failure notes, "Wake: the bypass must hold until pb has
       settled"); wake 0.25 to 0.39 us (row wake_time, clean-clone CI
       run of commit 2206f61); planted fault wake_bypass_short, caught in
       the same run.
   * - J3
     - pd never reached clk_buf: with en = 1 and pd = 1 the buffers'
       first stages sit at their trip points, 0.38 mA at tt and 1.24 mA
       at ff_hot.
     - major
     - clk_buf gains pd.
     - Done: clk_buf's on = en and not pd drives both channels' footers
       and pull-ups; bench idd measures power-down with en high as well
       as low and prints the larger.
   * - J4
     - Appending pd breaks every instance in one step: ngspice rejects
       the calls, the model bench's ``.*`` connection fails in Icarus
       and leaves every tune row unmeasured, and the controller bench
       leaves pd at z.
     - blocking
     - pd is the last port of every subcircuit that takes it, and one
       landing updates every deck and both SystemVerilog benches.
     - Done: one landing adds pd to every deck (each drives it from a
       kit inverter), the model, model_points.sv and the controller's
       bench.
   * - J5
     - The model would give unknown clocks through a whole sleep, where
       the circuit holds them low.
     - major
     - pd = 1 gives clocks at 0 whatever en, iref, b1 and b0 are;
       unknown clocks only when pd is unknown, or when pd = 0 and
       another input is.
     - Done as the fix says; model cases for each.
