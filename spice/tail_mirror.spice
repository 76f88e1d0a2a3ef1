.subckt tail_mirror iref en tail ltop vdd vss pd
* unit: pfet_01v8 24/0.75, 6 fingers of 4 um
* iref pin a vsg below vdd: the sink complies down to 0.4 V

* input switch: pd releases the pin; 12 mV at 250 uA, ss_cold
xsrc sref pd vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
* input diode, 1 unit at the pin's 50 uA
xmin iref iref sref vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32
* x4 copy into the nfet mirror
xmx nx iref sref vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
* lvt, long: small vdsat, r sits 0.25 V up at ss_cold
xmn1 nx nx vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=2 nf=40
+ ad=46.4 as=48.72 pd=331.6 ps=348.18
xmn2 r nx vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=2 nf=40
+ ad=46.4 as=48.72 pd=331.6 ps=348.18

* reference, 8 units at 200 uA: four times the pin's gm on pb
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

* enable buffer: en -> e1 -> e3 (dummy) -> enb (switch)
xi1p e1 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n e1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p enb e3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xi3n enb e3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xi4p e3 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xi4n e3 e1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ladder leg, 40 units, 1.0 mA, on in standby: no precharge
* r_lad 200 ohm (5 x 1 kohm): same vsg per unit as m_ref
xrla vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrlb vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrlc vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrld vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
xrle vdd sl vss sky130_fd_pr__res_high_po_1p41 l=3.13
* own n-well on sl: no body effect against m_ref
xml ltop lg sl sl sky130_fd_pr__pfet_01v8 w=960 l=0.75 nf=240
+ ad=139.2 as=140.36 pd=1483.2 ps=1488.1
* gate filter 200 kohm, 9 pF: mirror noise at 1 MHz
xrf r lg vss sky130_fd_pr__res_high_po_0p35 l=199.5
xcf1 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 lg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down: pb to vdd, so the tail, ladder and reference are off
* pd inverter, minimum size
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupb pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nx to vss: the input switch's leakage mirrors no current
xdnx nx pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wake bypass across r_f while wk decays into pd
* 2 um: lg follows r within tens of ns
xbyp r wk lg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuwk wk pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* r_w 1 Mohm, c_w 3.6 pF: half of r_w wakes in 2 us at ff_hot
xrwk wk pd vss sky130_fd_pr__res_high_po_0p35 l=998
xcw1 wk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcw2 wk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends tail_mirror
