.subckt var_net outp outn vctrl ltop vdd vss
* four segments, each pair in its own p-well over deep n-well at vdd
* unit: two fingers of nfet_01v8_lvt w 5 l 0.5, source, drain and well on the tap
* one instance a finger, as drawn: the kit puts 50 ohm of body per instance
* junction areas as drawn, rows of 20, 8, 10 and 18 fingers
* coupling mim top plate on the tank node, bottom plate on the gate
* gate resistors: r_g (c_c + cox) about 5 ns at tt, 6 at ss_hot

* ladder, 1.0 mA from the mirror into ltop: taps 0.44, 0.54, 0.76 V at tt
* five units a step: one geometry per step, the taps track the res corner
xrl1a tap1 vss vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrl1b tap1 vss vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrl1c tap1 vss vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrl1d tap1 vss vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrl1e tap1 vss vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrl2a tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrl2b tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrl2c tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrl2d tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrl2e tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
* top tap 0.89 V at ss_hot: mirror headroom at 1.71 V
xrl3a ltop tap2 vss sky130_fd_pr__res_high_po_1p41 l=3.57
xrl3b ltop tap2 vss sky130_fd_pr__res_high_po_1p41 l=3.57
xrl3c ltop tap2 vss sky130_fd_pr__res_high_po_1p41 l=3.57
xrl3d ltop tap2 vss sky130_fd_pr__res_high_po_1p41 l=3.57
xrl3e ltop tap2 vss sky130_fd_pr__res_high_po_1p41 l=3.57
* bypass 4 pF a tap: 8 ohm at the second harmonic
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

* segment 0 on vss, 100 units: outweighs the upper segments'
* accumulation slopes at vctrl 0.2 V, ss_cold (cv bench)
* coupling 3.28 pF, 0.78 of cox: slope spread over 0.3 to 0.9 V
xm0p vss g0p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.76 as=0.76 pd=5.55 ps=5.55 m=200
xcc0pa outp g0p sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xcc0pb outp g0p sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xcc0pc outp g0p sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xrg0p g0p vctrl vss sky130_fd_pr__res_high_po_1p41 l=1.805
xm0n vss g0n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.76 as=0.76 pd=5.55 ps=5.55 m=200
xcc0na outn g0n sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xcc0nb outn g0n sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xcc0nc outn g0n sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xrg0n g0n vctrl vss sky130_fd_pr__res_high_po_1p41 l=1.805

* segment 1 on tap1, 4 units, tight coupling: fills 0.8 to 1.0 V
xm1p tap1 g1p tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.82 as=0.82 pd=5.95 ps=5.95 m=8
xcc1p outp g1p sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xrg1p g1p vctrl vss sky130_fd_pr__res_high_po_0p69 l=17.0
xm1n tap1 g1n tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.82 as=0.82 pd=5.95 ps=5.95 m=8
xcc1n outn g1n sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xrg1n g1n vctrl vss sky130_fd_pr__res_high_po_0p69 l=17.0

* segment 2 on tap2, 5 units
xm2p tap2 g2p tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.80 as=0.80 pd=5.82 ps=5.82 m=10
xcc2p outp g2p sky130_fd_pr__cap_mim_m3_1 w=15.04 l=15.04
xrg2p g2p vctrl vss sky130_fd_pr__res_high_po_0p69 l=12.75
xm2n tap2 g2n tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.80 as=0.80 pd=5.82 ps=5.82 m=10
xcc2n outn g2n sky130_fd_pr__cap_mim_m3_1 w=15.04 l=15.04
xrg2n g2n vctrl vss sky130_fd_pr__res_high_po_0p69 l=12.75

* segment 3 on ltop, 54 units: kvco at the top of the window at ff
xm3p ltop g3p ltop ltop sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.77 as=0.77 pd=5.58 ps=5.58 m=108
xcc3pa outp g3p sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
xcc3pb outp g3p sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
xrg3p g3p vctrl vss sky130_fd_pr__res_high_po_1p41 l=3.81
xm3n ltop g3n ltop ltop sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.77 as=0.77 pd=5.58 ps=5.58 m=108
xcc3na outn g3n sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
xcc3nb outn g3n sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
xrg3n g3n vctrl vss sky130_fd_pr__res_high_po_1p41 l=3.81
.ends var_net
