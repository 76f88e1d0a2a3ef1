* var_net: linearized varactor network with its bias ladder (alyon-tank, SKY130)
*
* Four inversion-mode nfet_01v8_lvt segments per tank side. Each segment pair sits in its own
* isolated p-well over deep n-well (deep n-well at vdd); source, drain and p-well are tied to ladder
* tap k. Each gate is coupled to its tank node by cap_mim_m3_1 and biased from vctrl by res_high_po
* (vctrl carries no DC current). Segment k adds capacitance where Vctrl passes tap k + one threshold.
*
* Sizing basis (scratch runs, /work/runs/varnet):
* - C(V) of one nfet_01v8_lvt (W 5, L 0.5, S=D=B), .ac at 2.4 GHz, all five corners (mos_CORNER.txt).
*   The curve is a narrow U: minimum (0.35 Cox) at V_GB -0.20 (ff_hot) .. +0.03 V (ss_cold), steepest
*   accumulation edge (the working flat band) at V_GB -0.62 (ss_cold) .. -0.78 V (ff_hot) (the model's
*   vfbcv is -1 V), steepest inversion at V_GB +0.31 (ff_hot) .. +0.44 V (ss_cold). Below its minimum an
*   off segment's slope is negative, down to -23..-25 fF/V per 21 fF of gate: as large as the
*   inversion slope (+19..+29 fF/V).
* - Case 3 of the second review (flat band + 0.2 V for every off segment) therefore cannot be met by any
*   tap plan with a top tap above about 0.3 V: at Vctrl 0.2 V the top segment sits on its accumulation
*   edge at every corner (V_GB -0.55 V at tt, -0.69 V at ss_hot before swing). It is resolved by weight
*   instead: segment 0 on tap 0 (vss) is made large and loosely coupled, so that its inversion slope
*   outweighs the upper segments' accumulation slopes from Vctrl 0.2 V up, at every corner, small-signal
*   (bench cv, dcdv_min_ff_v > 0) and with the tank swing (describing-function runs below).
* - Weights, coupling ratios and taps were set by the large-signal describing-function experiment:
*   outp/outn driven by antiphase 2.4 GHz sines of 0.3, 0.4 and 0.55 V around 0.6 V, 50 ns for the gate
*   and tap bias to settle, fundamental current over the last 8 cycles -> effective C per side
*   (df_deck.sh), first through a quasi-static charge model fitted to the C(V) runs (py/), then checked
*   in ngspice at all corners. The search held: Kvco max/min <= 2.1 per band (0.5..1.2 V, 50 mV steps,
*   C_fixed(00) = 3.4 pF - C_var(0.3 V, tt), bands +0.57 pF) at every corner and amplitude; dC/dVctrl > 0
*   over 0.2..1.5 V, small- and large-signal; span >= 0.82 pF; network Q >= 40 at every corner; gate
*   R C <= 8.3 ns at tt; least C_min. The dC/dV ~ C^(3/2) shape of the thesis comes out of the Kvco
*   criterion: the ngspice describing-function Kvco ratio is 1.21..1.42 at tt.
* - What C_min costs (same search): 1.1 pF with neither the dC/dV > 0 rule nor the gate time constant
*   (R_g 5 kohm); 2.0 pF without the dC/dV rule but with Q >= 40 and 8 ns; 1.8 pF with Q relaxed to 30;
*   2.17 pF per side at tt (this network) with everything held.
*
* Gate resistors: R_g (C_c + C_gate,max) = 8.3 ns at tt, 10.0..10.4 ns at ss_hot (res high, hot, cap
* high), 9.5..9.8 ns at ss_cold, 6.6..7.2 ns at ff. This is the time the gate bias takes to relax
* after the tank common mode moves at start-up.
* Their loss loads the tank through the coupling ratio rho = C_c/(C_c + C_m): Q_seg = w tau C_m/C_c,
* which is why rho stays at or below 0.77. FM noise (CM part of the two sides' resistor noise):
* L(1 MHz) = Kvco_k^2 k T R_g / fm^2 per segment, Kvco_k from the large-signal slope of segment k
* (off segments count too: their accumulation slopes oppose segment 0's at low Vctrl). Estimate
* (py/noise.py, A 0.4 V): -125.5 dBc/Hz at 2.4 GHz (band 01, tt); worst over bands, corners and
* Vctrl 0.3..1.4 V -117.5 dBc/Hz (ss_cold, band 00, Vctrl 0.35 V). Ladder thermal through the taps:
* -120.6 dBc/Hz at 2.4 GHz (tt), worst -116.6 (ss_cold, band 00), at the first cut's 0.2 mA ladder;
* at 1.0 mA and a fifth of the resistance that term falls by 7 dB (estimate, not rerun).
*
* Ladder: 1.0 mA from the tail mirror's ladder leg into ltop (top tap). Taps at tt 0, 0.488, 0.598,
* 0.752 V (tap 0 is vss); they move with res_high_po (+10.7% ss_cold, +17.6% ss_hot, -15.5% ff_cold,
* -10.5% ff_hot, from op runs). Top tap 0.752 V at tt, 0.879 V at ss_hot (<= 0.9 V mirror headroom).
* Each tap is bypassed by 4 pF MIM. Ladder/bypass filter of the first cut (0.2 mA; .ac, tt): ltop
* current to the taps 2.44k / 2.99k / 3.76k at DC, -3 dB at 3.6 MHz; at 1.0 mA the resistances and so
* the transfer are a fifth, and the corner five times higher.
* No DC current flows into a tap in oscillation (gates insulated, S/D/B tied, well diode reversed).
* Start-up (first cut, 0.2 mA ladder; tt, Vctrl 0.8 V, amplitude 0 -> 0.55 V and tank common mode
* 0.7 -> 0.6 V over 20 ns): the gates move by up to 23 mV (segment 3) and settle with their 8 ns; the
* taps moved by up to 4.4 mV (ltop) as the segments' mean charge changes and returned within 0.1 mV in
* about 150 ns (chained ladder/bypass RC, about 55 ns); hence the 1.0 mA ladder.
*
* Devices: unit = nfet_01v8_lvt W 10 (2 fingers of 5) L 0.5, drawn with its own p-well tap, repeated
* with m. (The kit's body network is a fixed 50 ohm per instance; one instance of many fingers would
* put 50 ohm in series with pF of depletion charge and show Q = 3 in accumulation.)
* MIMs: cap_mim_m3_1 top plate (c0) first; coupling caps have their bottom plate (m3) on the tank node,
* so the unmodelled bottom-plate parasitic adds to the tank, not to the gate (it would lower rho).
* Well diode: sky130_fd_pr__diode_pw2nd_05v5, anode p-well (tap), cathode vdd, area about 24 um2 per
* unit (both sides) + 200 um2 of well edge. rs_int is given as 1e5 ohm um2 (about 15..300 ohm of well
* resistance): the kit default 981e-12 makes a 1e12 S branch whose roundoff puts tens of uA of false
* current into the tap (measured: a 0.445 V tap read 0.393 V with 488 um2 of diode).
*
.subckt var_net outp outn vctrl ltop vdd vss

* ---- ladder: 1.0 mA from ltop down to vss; taps bypassed to vss ----
* Each ladder resistor is five equal units in parallel (units of one
* geometry per step, so the tap ratios hold over the corners). The first
* cut ran 0.2 mA through one unit per step: the taps, kicked by a few mV
* when the segments' mean charge changes at start-up, relaxed with about
* 55 ns through the chained ladder and bypass, and the frequency drifted
* by 1e-4 per 10 ns for 40 ns (docs/failures.md). At 1.0 mA and a fifth of
* the resistance they relax in about 2 ns per tap, and the ladder's thermal
* noise at the taps is 7 dB lower.
* tap1 = 1.0 mA x 2.44/5 kohm = 0.488 V (unit: head 221 ohm + 230.5 ohm/um
* of w=1.41 body, at tt)
xrl1a tap1 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.37
xrl1b tap1 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.37
xrl1c tap1 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.37
xrl1d tap1 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.37
xrl1e tap1 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.37
* tap2 = tap1 + 0.110 V (0.55/5 kohm)
xrl2a tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=1.19
xrl2b tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=1.19
xrl2c tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=1.19
xrl2d tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=1.19
xrl2e tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=1.19
* tap3 = ltop = tap2 + 0.155 V (0.77/5 kohm): 0.752 V at tt
xrl3a ltop tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2.15
xrl3b ltop tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2.15
xrl3c ltop tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2.15
xrl3d ltop tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2.15
xrl3e ltop tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2.15
* bypass: 4 pF per tap (4 x 1 pF); at 4.8 GHz (the taps carry the pairs' even-harmonic current) 8 ohm
xcb1a tap1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb1b tap1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb1c tap1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb1d tap1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb2a tap2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb2b tap2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb2c tap2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb2d tap2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb3a ltop vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb3b ltop vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb3c ltop vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb3d ltop vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---- segment 0, tap 0 = vss: 1410 um of gate per side (Cox 5.9 pF), C_c 2.78 pF ----
* The weight: acts alone from Vctrl 0.2 V and must outweigh the upper segments' accumulation edges
* there (ss_cold is tightest). Loose coupling (rho 0.32..0.52) puts its effective slope early in its
* turn-on and flattens its top, and keeps its gate swing small. C_eff 1.47 pF at 0.3 V, 1.88 at 1.4 V.
xm0p vss g0p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=141
xcc0pa g0p outp sky130_fd_pr__cap_mim_m3_1 w=21.36 l=21.36
xcc0pb g0p outp sky130_fd_pr__cap_mim_m3_1 w=21.36 l=21.36
xcc0pc g0p outp sky130_fd_pr__cap_mim_m3_1 w=21.36 l=21.36
* 954 ohm: 8.3 ns with C_c + Cox = 8.7 pF
xrg0p g0p vctrl vss sky130_fd_pr__res_high_po w=1.41 l=2.93
xm0n vss g0n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=141
xcc0na g0n outn sky130_fd_pr__cap_mim_m3_1 w=21.36 l=21.36
xcc0nb g0n outn sky130_fd_pr__cap_mim_m3_1 w=21.36 l=21.36
xcc0nc g0n outn sky130_fd_pr__cap_mim_m3_1 w=21.36 l=21.36
xrg0n g0n vctrl vss sky130_fd_pr__res_high_po w=1.41 l=2.93
* p-well of segment 0 sits on vss (tap 0); 141 units x 24 um2 + edge
xdw0 vss vdd sky130_fd_pr__diode_pw2nd_05v5 area=3584 perim=240 rs_int=1e5

* ---- segment 1, tap1 0.488 V: 150 um per side (Cox 0.63 pF), C_c 0.74 pF, rho 0.55..0.77 ----
* Turns on near Vctrl 0.85 V (tt); C_eff 0.17..0.33 pF.
xm1p tap1 g1p tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=15
xcc1p g1p outp sky130_fd_pr__cap_mim_m3_1 w=19.05 l=19.05
* 6.12 kohm: 8.4 ns with 1.37 pF
xrg1p g1p vctrl vss sky130_fd_pr__res_high_po w=0.69 l=11.87
xm1n tap1 g1n tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=15
xcc1n g1n outn sky130_fd_pr__cap_mim_m3_1 w=19.05 l=19.05
xrg1n g1n vctrl vss sky130_fd_pr__res_high_po w=0.69 l=11.87
xdw1 tap1 vdd sky130_fd_pr__diode_pw2nd_05v5 area=560 perim=95 rs_int=1e5

* ---- segment 2, tap2 0.598 V: 70 um per side (Cox 0.29 pF), C_c 0.35 pF, rho 0.56..0.77 ----
* A small step that fills the gap between segments 1 and 3 at ss; C_eff 0.08..0.15 pF.
xm2p tap2 g2p tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=7
xcc2p g2p outp sky130_fd_pr__cap_mim_m3_1 w=13.03 l=13.03
* 13.1 kohm: 8.4 ns with 0.64 pF
xrg2p g2p vctrl vss sky130_fd_pr__res_high_po w=0.69 l=26.57
xm2n tap2 g2n tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=7
xcc2n g2n outn sky130_fd_pr__cap_mim_m3_1 w=13.03 l=13.03
xrg2n g2n vctrl vss sky130_fd_pr__res_high_po w=0.69 l=26.57
xdw2 tap2 vdd sky130_fd_pr__diode_pw2nd_05v5 area=368 perim=77 rs_int=1e5

* ---- segment 3, tap3 = ltop 0.752 V: 320 um per side (Cox 1.34 pF), C_c 1.59 pF, rho 0.57..0.77 ----
* Carries Kvco at the top of the window at ff_hot (turn-on there near 1.0 V); C_eff 0.44..0.67 pF.
xm3p ltop g3p ltop ltop sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=32
xcc3pa g3p outp sky130_fd_pr__cap_mim_m3_1 w=19.78 l=19.78
xcc3pb g3p outp sky130_fd_pr__cap_mim_m3_1 w=19.78 l=19.78
* 2.82 kohm: 8.3 ns with 2.93 pF
xrg3p g3p vctrl vss sky130_fd_pr__res_high_po w=0.69 l=4.85
xm3n ltop g3n ltop ltop sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=32
xcc3na g3n outn sky130_fd_pr__cap_mim_m3_1 w=19.78 l=19.78
xcc3nb g3n outn sky130_fd_pr__cap_mim_m3_1 w=19.78 l=19.78
xrg3n g3n vctrl vss sky130_fd_pr__res_high_po w=0.69 l=4.85
xdw3 ltop vdd sky130_fd_pr__diode_pw2nd_05v5 area=968 perim=124 rs_int=1e5

.ends var_net
