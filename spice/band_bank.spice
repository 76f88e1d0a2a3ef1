.subckt band_bank outp outn b0 b1 vdd vss
* per bit: outp - mim - a - switch - b - mim - outn; b1 b0 = 00 all off
* off: a and b take their tank node's dc through r_b, peak about 1.1 V
* on: switch gate at vdd, a and b pulled to vss against the tank ripple

* bit 0: 0.58 pF per side at tt
xi0a b0 vss vss vdd vdd b0_n sky130_fd_sc_hd__inv_1
* gate driver: 0.3 pF of switch gate in about 1 ns
xi0p g0 b0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=5.16 ps=10.32
xi0n g0 b0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xc0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=17.99 l=17.99
xc0n outn b0x sky130_fd_pr__cap_mim_m3_1 w=17.99 l=17.99
* 17 x 8 um: off-state load on the tank against on-state q (33 at tt)
xs0 a0 g0 b0x vss sky130_fd_pr__nfet_01v8 w=136 l=0.15 nf=17
+ ad=19.72 as=19.72 pd=139.9 ps=139.9
* pull-downs about 60 ohm against the 0.67 pF mim
xpd0a a0 g0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xpd0b b0x g0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* r_b 20 kohm across each mim: off-state bias from the tank
xrb0a outp a0 vss sky130_fd_pr__res_high_po w=0.35 l=19.3
xrb0b outn b0x vss sky130_fd_pr__res_high_po w=0.35 l=19.3

* bit 1: twice bit 0
xi1a b1 vss vss vdd vdd b1_n sky130_fd_sc_hd__inv_1
xi1p g1 b1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=5.16 ps=10.32
xi1n g1 b1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xc1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=25.50 l=25.50
xc1n outn b1x sky130_fd_pr__cap_mim_m3_1 w=25.50 l=25.50
xs1 a1 g1 b1x vss sky130_fd_pr__nfet_01v8 w=272 l=0.15 nf=34
+ ad=39.44 as=39.44 pd=279.9 ps=279.9
xpd1a a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xpd1b b1x g1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xrb1a outp a1 vss sky130_fd_pr__res_high_po w=0.35 l=19.3
xrb1b outn b1x vss sky130_fd_pr__res_high_po w=0.35 l=19.3
.ends band_bank
