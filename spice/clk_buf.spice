* clk_buf: two identical clock channels from the tank (alyon-tank)
* clk_p follows outp, clk_n follows outn; each drives 2 x
* sky130_fd_sc_hd__clkinv_4 and 20 fF of wire (about 40 fF). en = 0 holds
* both outputs low and cuts the class-A current of the first stage.
* Budgets (architecture, clk_buf): at most 60 fF on the tank per side,
* at most 1.5 mA per channel, channels identical so the tank load is
* symmetric.
.subckt clk_buf outp outn en clk_p clk_n vdd vss
xchp outp en clk_p vdd vss clk_buf_ch
xchn outn en clk_n vdd vss clk_buf_ch
.ends clk_buf

* One channel: MIM coupling, a self-biased inverter, then three inverters
* tapered by 2 to the load. All four stages have the same p/n ratio, so
* each stage's trip point sits near the mean of the stage before it, and
* the duty cycle is not skewed stage by stage. (A first cut with the kit's
* nand2_2 as enable gate and clkinv_4 as driver ran 55-61% duty: the nand's
* raised trip point on slow edges; see docs/failures.md.)
* Four inversions: the clock is in phase with its tank node.
.subckt clk_buf_ch tank en clk vdd vss
* coupling MIM 45 fF (w=l=4.75 um): in series with the first stage's
* ~7 fF input it puts under 10 fF (plus its bottom plate) on the tank,
* and passes 85% of the tank swing (0.35-0.5 V) to x
xcc tank x sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
* self-biased first stage: res_high_po feedback (w 0.35, l 108: 100 kohm)
* holds x at the stage's own trip point; with 52 fF on x the high-pass
* corner is 31 MHz, far below 2.1 GHz, and the feedback loads x by 100 kohm
* against the 1.4 kohm of the coupling MIM
xrfb x y1 vss sky130_fd_pr__res_high_po w=0.35 l=108
* pfet 2.5 x nfet width puts the trip point near vdd/2 (mobility ratio)
xp1 y1 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
xn1 y1 x s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable: en = 0 opens the footer (no class-A current) and the pull-up
* holds y1 at vdd, so y2 = 0, y3 = 1 and clk = 0. Footer 4x the stage's
* nfet so its drop is small when on; pull-up small, it only holds a level
xnf s1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu y1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* stages 2-4, each twice the one before; stage 4 drives the ~40 fF load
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
