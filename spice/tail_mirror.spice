* tail_mirror: PMOS mirror of alyon-tank, from a 50 uA reference sink at iref.
* Ports (fixed): iref en tail ltop vdd vss.
*   tail leg   : 58 units, about 2.9 mA (58/4 x 200 uA) into `tail`,
*                switched by en, fast.
*   ladder leg : 20 units, 1.0 mA into `ltop`, degenerated, gate filtered,
*                always on (also with en = 0), so it needs no precharge.
*   reference  : 1-unit input diode at the pin (50 uA), copied x4 into a
*                4-unit reference (200 uA), always on.
* en = 0: the tail leg carries no current; only reference and ladder remain.
*
* Unit device: pfet_01v8 W = 24 um (6 fingers of 4 um), L = 0.75 um.
*   L = 0.75: pfet_01v8 output conductance at L = 0.35 made the tail current
*   spread about 10% over the corners (tail Vsd 0.38 V at ss_cold, 0.74 V at
*   ff_hot); at 0.75 um it is about 6%/V. W = 24: Vdsat about 0.17 V at
*   ss_cold for the tail, inside the 0.2 V + switch budget.
* Reference branch: vdd -> M_ref -> R_a -> pb -> R_b -> r -> M_n2.
*   M_ref's gate is pb, below R_a (3 kohm, 0.6 V at 200 uA), so M_ref runs at
*   Vsd = Vsg - 0.6 V (about 0.55-0.65 V), close to the tail device's
*   0.38-0.74 V: the CLM error of the 58:4 ratio stays about +-2%.
*   R_b (1 kohm, 0.2 V at 200 uA) sets the gate of the ladder leg 0.2 V
*   below pb; the ladder device's source sits 0.2 V below vdd on R_lad =
*   R_b/5 (5 units in parallel): same Vsg per unit as M_ref, so I_lad =
*   20 x 50 uA by construction, with degeneration gm*R_lad of about 2
*   (device noise / 9 in power).
*   iref pin voltage: vdd - Vsg(M_in): 0.44 V at ss_cold, 0.61 V at tt,
*   0.82 V at ff_hot (operating point of this block alone, scratch run of
*   2026-12-23): the sink must comply down to 0.4 V.
* Tail leg enable: a pfet switch in series with the drain (gate switching
*   would have to recharge about 10 pF of tail gate from the reference).
*   Drain switching alone kicks pb: when the tail device leaves triode
*   (Vsd = 0 in power-down) for saturation its channel charge drops by about
*   1/3 Cox W L Vov and pb recovers through the reference's gm. On the first
*   cut (50 uA reference, pb about 10 pF and 0.5 mS, about 12 ns) this was
*   measured as +17% tail current 10 ns after en, +9% at 20 ns. A dummy PMOS
*   capacitor on pb (14 units, S/D driven by the buffered en, e3) takes the
*   opposite charge, Cox W_d L Vov, that tracks the same Vov over corners:
*   measured within +-2% of the final tail current from 10 ns after en at all
*   five corners (ngspice, first-cut block driving vco_core in the 2 nH / 5 pF
*   tank). The dummy was sized on that first cut; with the 200 uA reference
*   (four times the gm) it was not re-fitted: the startup bench's t90 of
*   6.7-10.5 ns (signoff run on commit 79affb9) is the check that stands.
* No slow filter on the tail leg.
* Measured on the first cut (one-unit 50 uA reference; ngspice, this block +
* vco_core in the 2 nH / 5 pF tank, 50 uA
* sink, 3.75 kohm on ltop): tail current while oscillating 2.88 (ss_cold),
* 2.90 (tt), 2.94 (ss_hot), 2.90 (ff_cold), 2.95 mA (ff_hot); at the
* non-oscillating operating point 2.81-2.94 mA (core bench). Within +-2.1%
* of final 10 ns after en and +-1.3% 20 ns after en, every corner.
* I_lad (first cut, 4 units): 0.200-0.202 mA (ltop 0.75 V), 0.200 mA with ltop at 0.95 V (ss_hot);
* the 20-unit leg is checked in the tune bench (ltop at the taps of var_net).
* en = 0 (first cut, 0.2 mA ladder): 0.250 mA from vdd (0.263 mA at ff_hot); the
* 1.0 mA ladder leg adds 0.8 mA to that.

.subckt tail_mirror iref en tail ltop vdd vss

* input: the 50 uA sink on the iref pin runs a 1-unit diode (M_in); M_x (4
* units) copies it four times into an nfet mirror, which sinks 200 uA from
* the reference branch. The pin sits a Vsg below vdd (about 0.85 V at tt,
* 0.6 V at ss_cold), the sink's compliance.
xmin iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32
xmx nx iref vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
* nfet mirror, nfet_01v8_lvt 320/2: M_n2's drain r sits only about 0.25 V
* up at ss_cold (pb - 0.2 V), so the mirror needs a small Vdsat; a
* nfet_01v8 16/1 ran at 0.92 V of Vgs there and M_n2 fell out of
* saturation (176 uA instead of 200, a tail 12% short)
xmn1 nx nx vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=2 nf=40
+ ad=46.4 as=48.72 pd=331.6 ps=348.18
xmn2 r nx vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=2 nf=40
+ ad=46.4 as=48.72 pd=331.6 ps=348.18

* reference: 4 units at 200 uA. Why 200 uA and not the pin's 50 uA: the
* gate node pb carries about 11 pF of tail gate, and the tail's drain
* kicks it through Cgd when the tank's common mode falls at start-up. Fed
* by one unit at 50 uA (the first cut), pb relaxed with about 20 ns and the
* tail current moved the frequency by 15 ppm for 100 ns, too slow for the
* frequency measurement's windows (docs/failures.md); four units at 200 uA
* give four times the gm, about 5 ns.
xmr dr pb vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
* R_a: 3 kohm (res_high_po 0.69 um x 5.25 um, 0.6 V at 200 uA), Vsd
* matching of M_ref
xra dr pb vss sky130_fd_pr__res_high_po_0p69 l=5.25
* R_b: one 1.0 kohm unit (res_high_po 1.41 um x 3.13 um), 0.2 V at 200 uA
xrb1 pb r vss sky130_fd_pr__res_high_po_1p41 l=3.13

* tail leg: 58 units as two halves of 29 (the kit bins W <= 1010 um per
* instance), then the enable switch (pfet 300/0.15: about 15 mV at 2.9 mA
* with en = 1; 200 um left the ss_cold operating point 30 mV shorter)
xmt1 dt pb vdd vdd sky130_fd_pr__pfet_01v8 w=696 l=0.75 nf=174
+ ad=100.92 as=102.08 pd=746.46 ps=755.04
xmt2 dt pb vdd vdd sky130_fd_pr__pfet_01v8 w=696 l=0.75 nf=174
+ ad=100.92 as=102.08 pd=746.46 ps=755.04
xms tail enb dt vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98

* dummy capacitor against the enable kick: 14 units (S = D = e3, gate pb);
* off while e3 = 0 (en = 0), inverted channel once e3 = vdd
xmd e3 pb e3 vdd sky130_fd_pr__pfet_01v8 w=336 l=0.75 nf=84
+ ad=48.72 as=49.88 pd=360.36 ps=368.94

* enable buffer (kit transistors): en -> e1 (small input load) -> e2 -> enb
* (switch gate, low when en = 1); e1 -> e3 (dummy drive, high when en = 1)
xi1p e1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n e1 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p enb e2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xi3n enb e2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xi4p e3 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xi4n e3 e1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ladder leg: R_lad (5 units of 1.0 kohm in parallel, 200 ohm, 0.2 V at
* 1 mA) then 20 units in their own n-well tied to the source sl (no body
* effect against M_ref): I_lad = 20 x 50 uA = 1.0 mA by construction. (The
* first cut ran 0.2 mA, 4 units on one 1 kohm unit; var_net's taps then
* settled too slowly, see docs/failures.md.) Vsd at ss_hot, ltop 0.88 V:
* 1.71 - 0.2 - 0.88 = 0.63 V against a Vdsat of about 0.17 V.
xrla vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrlb vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrlc vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrld vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrle vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xml ltop lg sl sl sky130_fd_pr__pfet_01v8 w=480 l=0.75 nf=120
+ ad=69.6 as=70.76 pd=741.6 ps=750.18
* gate filter: 200 kohm (res_high_po 0.35 um x 199.5 um) and about 9 pF of
* MIM to vdd (5 x 30 x 30 um): pole near 90 kHz, so reference and R_b noise
* is about 20 dB down at 1 MHz. Settles (5 tau, about 9 us) once at power-up
* only, since the ladder leg stays on with en = 0.
xrf r lg vss sky130_fd_pr__res_high_po_0p35 l=199.5
xcf1 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends tail_mirror
