reference run: one tune point of the whole oscillator as of commit 3db226c
.include alyon_3db226c.spice
.include inv_1.spice

.subckt alyon_vco vdd vss vctrl iref en b0 b1 clk_p clk_n
xmir iref en tail ltop vdd vss tail_mirror
xcore outp outn tail vdd vss vco_core
xvar outp outn vctrl ltop vdd vss var_net
xbank outp outn b0 b1 vdd vss band_bank
xbuf outp outn en clk_p clk_n vdd vss clk_buf
lind1 outp nl1 1n
rind1 nl1 nlm 1.2566
rind2 nlm nl2 1.2566
lind2 nl2 outn 1n
cw_tank_p outp vss 30f
cw_tank_n outn vss 30f
cw_tail tail vss 20f
.ends alyon_vco

vdd vdd 0 1.8
vss vss 0 0
iiref iref 0 50u
ven vdd en_n 1.8
vb0 vdd b0_n 0
vb1 vdd b1_n 0
xden en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xdb0 b0_n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1
vvc vctrl 0 0.5
xdut vdd vss vctrl iref en b0 b1 clk_p clk_n alyon_vco
cload_p clk_p vss 40f
cload_n clk_n vss 40f
.option reltol=3e-4
ikick xdut.outn xdut.outp pulse(0 5m 0 20p 20p 160p 1)

.control
set num_threads=1
save xdut.outp xdut.outn
op
tran 5p 90n 0 5p
let vd = v(xdut.outp) - v(xdut.outn)
meas tran t1 when vd=0 rise=100
meas tran t2 when vd=0 rise=200
let f_ghz = 100 / (t2 - t1) / 1e9
echo "ref_f_ghz = $&f_ghz"
.endc
.end
