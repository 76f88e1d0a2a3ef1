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
* 6 + 4 kohm: about 3 ns bias time constant
xr1a outn gp1 vss sky130_fd_pr__res_high_po_0p69 l=11.62
xr1b gp1 vss vss sky130_fd_pr__res_high_po_0p69 l=7.38
xr2a outp gp2 vss sky130_fd_pr__res_high_po_0p69 l=11.62
xr2b gp2 vss vss sky130_fd_pr__res_high_po_0p69 l=7.38
.ends vco_core
.subckt var_net outp outn vctrl ltop vdd vss
* four segments, each pair in its own p-well over deep n-well at vdd
* unit: two fingers of nfet_01v8_lvt w 5 l 0.5, source, drain and well on the tap
* one instance a finger, as drawn: the kit puts 50 ohm of body per instance
* junction areas as drawn, rows of 20, 8, 10 and 18 fingers
* coupling mim top plate on the tank node, bottom plate on the gate
* gate resistors: r_g (c_c + cox) about 8.3 ns at tt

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
xrg0p g0p vctrl vss sky130_fd_pr__res_high_po_1p41 l=3.61
xm0n vss g0n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.76 as=0.76 pd=5.55 ps=5.55 m=200
xcc0na outn g0n sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xcc0nb outn g0n sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xcc0nc outn g0n sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xrg0n g0n vctrl vss sky130_fd_pr__res_high_po_1p41 l=3.61

* segment 1 on tap1, 4 units, tight coupling: fills 0.8 to 1.0 V
xm1p tap1 g1p tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.82 as=0.82 pd=5.95 ps=5.95 m=8
xcc1p outp g1p sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xrg1p g1p vctrl vss sky130_fd_pr__res_high_po_0p69 l=34.0
xm1n tap1 g1n tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.82 as=0.82 pd=5.95 ps=5.95 m=8
xcc1n outn g1n sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xrg1n g1n vctrl vss sky130_fd_pr__res_high_po_0p69 l=34.0

* segment 2 on tap2, 5 units
xm2p tap2 g2p tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.80 as=0.80 pd=5.82 ps=5.82 m=10
xcc2p outp g2p sky130_fd_pr__cap_mim_m3_1 w=15.04 l=15.04
xrg2p g2p vctrl vss sky130_fd_pr__res_high_po_0p69 l=25.5
xm2n tap2 g2n tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.80 as=0.80 pd=5.82 ps=5.82 m=10
xcc2n outn g2n sky130_fd_pr__cap_mim_m3_1 w=15.04 l=15.04
xrg2n g2n vctrl vss sky130_fd_pr__res_high_po_0p69 l=25.5

* segment 3 on ltop, 54 units: kvco at the top of the window at ff
xm3p ltop g3p ltop ltop sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.77 as=0.77 pd=5.58 ps=5.58 m=108
xcc3pa outp g3p sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
xcc3pb outp g3p sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
xrg3p g3p vctrl vss sky130_fd_pr__res_high_po_1p41 l=7.62
xm3n ltop g3n ltop ltop sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.77 as=0.77 pd=5.58 ps=5.58 m=108
xcc3na outn g3n sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
xcc3nb outn g3n sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
xrg3n g3n vctrl vss sky130_fd_pr__res_high_po_1p41 l=7.62
.ends var_net
.subckt tail_mirror iref en tail ltop vdd vss
* unit: pfet_01v8 24/0.75, 6 fingers of 4 um
* iref pin a vsg below vdd: the sink complies down to 0.4 V

* input diode, 1 unit at the pin's 50 uA
xmin iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32
* x4 copy into the nfet mirror
xmx nx iref vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
* lvt, long: small vdsat, r sits 0.25 V up at ss_cold
xmn1 nx nx vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=2 nf=40
+ ad=46.4 as=48.72 pd=331.6 ps=348.18
xmn2 r nx vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=2 nf=40
+ ad=46.4 as=48.72 pd=331.6 ps=348.18

* reference, 8 units at 200 uA: pb relaxes in about 8 ns
xmr dr pb vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.75 nf=48
+ ad=27.84 as=29.0 pd=205.92 ps=214.5
* r_a 1.5 kohm: m_ref vsd near the tail's
xra dr pb vss sky130_fd_pr__res_high_po_0p69 l=2.63
* r_b 1 kohm: ladder leg gate 0.2 V below pb
xrb1 pb r vss sky130_fd_pr__res_high_po_1p41 l=3.13

* tail leg, 184 units, 4.5 mA: eight parts, the kit bins w <= 1010 um
* m for the parts, mult for the kit's mismatch by area
* low vov: saturated at ss_cold and 1.685 V, so pushing stays low
xmt dt pb vdd vdd sky130_fd_pr__pfet_01v8 w=552 l=0.75 nf=138 m=8 mult=8
+ ad=80.04 as=81.0 pd=592.0 ps=598.8
* enable switch in the drain, 40 mV at 4.5 mA, ss_cold
xms tail enb dt vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120
+ ad=87.0 as=88.45 pd=634.8 ps=645.38
* dummy on pb, 44 units driven by e3: cancels the tail's enable kick
xmd e3 pb e3 vdd sky130_fd_pr__pfet_01v8 w=528 l=0.75 nf=132 m=2 mult=2
+ ad=76.56 as=78.4 pd=566.3 ps=579.7

* enable buffer: en -> e1 -> e2 -> enb (switch), e1 -> e3 (dummy)
xi1p e1 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n e1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p enb e2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xi3n enb e2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xi4p e3 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xi4n e3 e1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ladder leg, 40 units, 1.0 mA, always on: no precharge
* r_lad 200 ohm (5 x 1 kohm): same vsg per unit as m_ref
xrla vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrlb vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrlc vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrld vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrle vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
* own n-well on sl: no body effect against m_ref
xml ltop lg sl sl sky130_fd_pr__pfet_01v8 w=960 l=0.75 nf=240
+ ad=139.2 as=140.36 pd=1483.2 ps=1488.1
* gate filter 200 kohm, 9 pF: pole near 90 kHz
xrf r lg vss sky130_fd_pr__res_high_po_0p35 l=199.5
xcf1 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends tail_mirror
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
.subckt clk_buf outp outn en clk_p clk_n vdd vss
* two equal channels: a symmetric load on the tank
* load per output: 2 x sky130_fd_sc_hd__clkinv_4 and 20 fF of wire
xchp outp en clk_p vdd vss clk_buf_ch
xchn outn en clk_n vdd vss clk_buf_ch
.ends clk_buf

.subckt clk_buf_ch tank en clk vdd vss
* four inversions: clk in phase with its tank node
* one p/n ratio in every stage: no duty skew stage by stage
* coupling mim 45 fF: under 10 fF on the tank
xcc tank x sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
* self-bias 100 kohm: high-pass corner 31 MHz
xrfb x y1 vss sky130_fd_pr__res_high_po w=0.35 l=108
* trip point near vdd/2
xp1 y1 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
xn1 y1 x s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* en = 0: footer off, y1 held high, clk low
xnf s1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu y1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* taper x2 a stage into about 40 fF
xp2 y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
xn2 y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xp3 y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4
+ ad=1.45 as=2.175 pd=11.16 ps=16.74
xn3 y3 y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
xp4 clk y3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8
+ ad=2.9 as=3.625 pd=22.32 ps=27.9
xn4 clk y3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8
+ ad=1.16 as=1.45 pd=10.32 ps=12.9
.ends clk_buf_ch
