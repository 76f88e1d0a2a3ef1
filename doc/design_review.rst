Second review of the plan: cases that held
==========================================

The cases of the second review of the plan (filed as the issue "Cases from a
second review of the plan") that held when simulated, in the project's own
words, each with what was done. The project's review table (docs/review.md)
carries them as cases 1 to 4 beside findings R1 to R10.

Case 1: off-state band switches stressed above 1.95 V
-----------------------------------------------------
Held for the plan: with the off switch nodes pulled to vdd, a node carrying
75% of the tank swing would peak near 2.1-2.3 V at ff. The first cut biased
them at vdd/2 and then found that a fixed bias must recover the common-mode
step of start-up slowly. The bank now biases each off node from its own tank
node through a resistor across the MIM: the nodes sit at the tank's common
mode (about 0.5 V) and stay below about 1.1 V. The on state showed its own
stress: without pull-downs the tank's common-mode ripple reached the switch
nodes, and gate-drain reached 1.9 V at tt; small pull-downs fixed it. The
tune bench prints the largest voltage across any switch terminal pair at
every point, and the project row bank_switch_vmax holds it to 1.95 V.

Case 2: settling checks accept slow bias drift
----------------------------------------------
Held for the measurement as planned: two adjacent 20-cycle windows cannot
see a drift with a microsecond time constant. The measurement now takes
three windows spaced by the design's slowest bias time constant, and fails
unless they agree within 1e-4 and the drift projected from them (with the
decay seen in the data where it is slower than the stated one) is within
1e-4; the start-up amplitude gets the same rule at 1%. A test case with a
1 us time constant and a 1.2% error fails, as it must. The benches then
showed real slow nodes in the circuit (bank bias, ladder taps, tail gate);
each was fixed at its cause (docs/failures.md).

Case 3: the tap plan cannot meet the flat-band rule
---------------------------------------------------
Held: the varactor's C(V) in this kit has its accumulation edge at V_GB of
-0.62 to -0.78 V over the corners, and no tap plan with a top tap above
about 0.3 V keeps every off segment 0.2 V above it at Vctrl 0.2 V. The
first cut keeps the rule's purpose instead: the lowest segment sits on vss
and is large and loosely coupled, so its inversion slope outweighs the
upper segments' accumulation slopes, and dC/dVctrl stays positive over
0.2 to 1.5 V at every corner (cv bench). The V_GB rule itself stays open on
the pending list.

Case 4: the tuning grid misses the sweep's ends
-----------------------------------------------
Held: the 17-point grid neither reached 0.2 or 1.5 V nor sampled 0.3-0.5 V
and 1.2-1.4 V, so a reversal there could pass. The tune bench now runs
0.20 to 1.40 V in 50 mV steps and 1.50 V (26 points a band), and the
measurement fails a band that is not strictly falling over every point from
0.3 to 1.4 V. The model, which is not built yet, must put check points in
both gaps; that rule waits on the pending list with the model.
