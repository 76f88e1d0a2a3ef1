.subckt clk_buf outp outn en clk_p clk_n vdd vss pd
* two equal channels: a symmetric load on the tank
* load per output: 2 x sky130_fd_sc_hd__clkinv_4 and 20 fF of wire
xchp outp on clk_p vdd vss clk_buf_ch
xchn outn on clk_n vdd vss clk_buf_ch
* on = en and not pd: pd stops the self-biased stages whatever en
* small gates: on drives about 15 fF
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xonp on enb p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonq p1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonn on enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonm on pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clk_buf

.subckt clk_buf_ch tank on clk vdd vss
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
* on = 0: footer off, y1 held high, clk low
xnf s1 on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu y1 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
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
