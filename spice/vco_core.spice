* vco_core: complementary cross-coupled negative-gm core of alyon-tank.
* Ports (fixed): outp outn tail vdd vss.
*
* Headroom (review R3): the PMOS pair's gates are AC-coupled through
* cap_mim_m3_1 and biased at 0.4 of the tank common mode through res_high_po.
* Why this way: with both pairs DC cross-coupled the stack is
* Vgs_n + Vsg_p + Vsd_tail = vdd, and Vgs_n + Vsg_p is about 1.7 V at
* ss -20 C. Lowering the PMOS gates by (1-k)*Vcm takes that amount off the
* stack: tail Vsd = vdd - Vcm - Vsd_p, where Vsd_p only needs the PMOS Vdsat.
* The NMOS pair stays DC-coupled, so the common mode is defined by one
* current-setting device only (Vcm = Vgs_n at I_tail/2); the PMOS gate bias
* k*Vcm follows it, so tail and pair are never two current sources in series.
* The PMOS rather than the NMOS pair is AC-coupled because its drain-to-gate
* room before triode is |Vtp| (0.5-0.8 V), larger than the lvt NMOS's Vtn.
* Forward body bias and moderate inversion alone buy < 0.1 V: not enough.
*
* Divider: k = R1b/(R1a+R1b) = 0.4 (4.0 and 6.0 kohm of one res_high_po
* width, so k holds at every res corner and temperature). k = 0.5 left the
* tail leg 0.28 V at the ss_cold operating point and its current at
* 2.72 mA; k = 0.4 gives 0.35 V and 2.81 mA (core bench, ss_cold), while the
* PMOS drain-to-gate step (1-k)*Vcm (0.35 V at ff_hot) stays below |Vtp|.
* R1a runs from the tank node that the MIM couples from, so it sits in
* parallel with the MIM and costs no swing.
* Bias time constant (moves with the tank common mode when oscillation
* starts): (R1a||R1b)*(Cc + Cgg_p) = 2.4 kohm * (1.5 + ~0.35) pF = about 4.4 ns
* (<= 10 ns asked). Loss of the divider: about k^2/R1b per side
* = 0.02 mS differential against >= 13.5 mS of negative conductance.
* DC current of each divider: Vcm/10 kohm, about 65 uA at the operating
* point, taken from the tail current.
*
* Start-up (review R6): (gm_n + gm_p*alpha)/2 - (gds_n + gds_p)/2 >= 13.5 mS
* at ss_hot with about 1.45 mA per device; alpha = Cc/(Cc+Cgg_p) is about 0.8.
* gm/Id flattens in moderate inversion, so width beyond this buys little
* and costs tank capacitance (budget 1.2 pF per side incl. ~10% of Cc as MIM
* bottom plate, which this model does not contain).
*
* Measured (benches/core.sp through signoff sim, schematic), with the first
* tail mirror (one-unit reference): gneg_ms 14.39 at ss_hot (13.5 asked),
*   14.15 ff_hot, 16.51 tt, 18.15 ss_cold, 18.03 ff_cold; tail_vsd_v while
*   oscillating 0.568 V at ss_cold (0.2 asked). With the present mirror
*   (signoff run on commit 79affb9): gneg_ms 14.21 at ss_hot, tail_vsd_v
*   0.583 V at ss_cold;
*   core capacitance per side at 2.2 GHz 0.98 pF tt, 1.00 pF ss_cold, plus
*   ~0.15 pF of MIM bottom plate not in the model: about 1.13-1.15 pF (1.2 pF).
*
* Layout (later): each pair common-centroid, interdigitated, with dummies;
* MIM bottom plate (c1) on the tank side, top plate (c0) on the PMOS gate.
* ad/as/pd/ps: nf even, drains on the nf/2 inner diffusions (shared),
* sources on nf/2+1 (outer ones included); diffusion length 0.29 um.

.subckt vco_core outp outn tail vdd vss
* vdd is not used inside: the PMOS pair's n-well is tied to tail (no body
* effect, so Vsg_p does not grow with the tail's distance from vdd; the
* well capacitance lands on tail, an AC ground for the differential mode).

* NMOS pair: nfet_01v8_lvt 200/0.15, 40 fingers of 5 um. Width set by
* start-up gm at ss_hot (gm about 20 mS each at 1.45 mA); more width gives
* < 0.3 mS per 40 um and costs about 30 fF per side.
xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40
+ ad=29 as=30.45 pd=211.6 ps=222.18
xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40
+ ad=29 as=30.45 pd=211.6 ps=222.18

* PMOS pair: pfet_01v8 320/0.18, 64 fingers of 5 um, sources on tail, well on
* tail. L = 0.18 rather than 0.15: gds falls more than gm (+0.3 mS of net
* negative conductance at ss_hot, measured), for about 40 fF per side.
xmp1 outp gp1 tail tail sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64
+ ad=46.4 as=47.85 pd=338.56 ps=349.14
xmp2 outn gp2 tail tail sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64
+ ad=46.4 as=47.85 pd=338.56 ps=349.14

* Coupling MIMs, 27 x 27 um, about 1.5 pF: alpha about 0.8 at the gate;
* the tank sees Cc in series with Cgg_p plus ~0.15 pF of bottom plate.
* c0 (top) on the gate, c1 (bottom) on the tank node.
xcc1 gp1 outn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2 gp2 outp sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Gate bias dividers, res_high_po 0.69 um wide (325 ohm/sq nominal, heads
* included): R1a l = 11.62 um, 6.0 kohm; R1b l = 7.38 um, 4.0 kohm; k = 0.4.
xr1a outn gp1 vss sky130_fd_pr__res_high_po_0p69 l=11.62
xr1b gp1  vss vss sky130_fd_pr__res_high_po_0p69 l=7.38
xr2a outp gp2 vss sky130_fd_pr__res_high_po_0p69 l=11.62
xr2b gp2  vss vss sky130_fd_pr__res_high_po_0p69 l=7.38
.ends vco_core
