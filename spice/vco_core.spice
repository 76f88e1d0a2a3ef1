.subckt vco_core outp outn tail vdd vss
* vdd unused: pmos well on tail
* junction areas and perimeters as drawn (layout/vco_core.tcl)

* nmos pair, 22 fingers of 5 um: start-up gm at ss_hot, 2.2 mA per device
xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.15 nf=22
+ ad=18.15 as=18.15 pd=117.26 ps=117.26
xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.15 nf=22
+ ad=18.15 as=18.15 pd=117.26 ps=117.26

* pmos pair, 32 fingers of 5 um: start-up gm at ss_hot, 2.2 mA per device
xmp1 outp gp1 tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32
+ ad=26.4 as=26.4 pd=170.56 ps=170.56
xmp2 outn gp2 tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32
+ ad=26.4 as=26.4 pd=170.56 ps=170.56

* coupling mimcaps, top plate on the gate: gate swing 0.8 of tank
xcc1 gp1 outn sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xcc2 gp2 outp sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* gate bias at 0.4 of tank common mode: tail headroom at ss_cold
* 6 + 4 kohm: light tank load, quick bias
xr1a outn gp1 vss sky130_fd_pr__res_high_po_0p69 l=11.62
xr1b gp1 vss vss sky130_fd_pr__res_high_po_0p69 l=7.38
xr2a outp gp2 vss sky130_fd_pr__res_high_po_0p69 l=11.62
xr2b gp2 vss vss sky130_fd_pr__res_high_po_0p69 l=7.38
.ends vco_core
