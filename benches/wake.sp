wake: pd falling to the ladder taps within 5 mV of their settled values, en low, no oscillation
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 50 uA sink that complies down to 0.1 V: the released pin falls to vss
biref iref 0 i = 50u * min(1, max(v(iref), 0) / 0.1)

* pins from kit inverters; en low; pd falls at 50 ns
ven vdd en_n 0
vb0 vdd b0_n 0
vb1 vdd b1_n 0
vpd vdd pd_n pwl(0 {vdd} 50n {vdd} 50.1n 0)
xden en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xdpd pd_n vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xdb0 b0_n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1

* vctrl mid-range, stiff
vvc vctrl 0 0.8

xdut vdd vss vctrl iref en b0 b1 clk_p clk_n pd alyon_vco

* clock loads: inputs of 2 x clkinv_4 and 20 fF of wire
cload_p clk_p vss 40f
cload_n clk_n vss 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd iref pd xdut.ltop xdut.xvar.tap1 xdut.xvar.tap2 xdut.xmir.pb xdut.xmir.lg xdut.xmir.wk

* settled bias, pd low
alter @vpd[pwl] = [ 0 0 50n 0 ]
op
let tap1_v = v(xdut.xvar.tap1)
let tap2_v = v(xdut.xvar.tap2)
let ltop_v = v(xdut.ltop)
let pb_v = v(xdut.xmir.pb)
echo "tap1 $&tap1_v" > wake_op.txt
echo "tap2 $&tap2_v" >> wake_op.txt
echo "ltop $&ltop_v" >> wake_op.txt
echo "pb $&pb_v" >> wake_op.txt
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
destroy all

* from a long power-down
alter @vpd[pwl] = [ 0 $vdd_s 50n $vdd_s 50.1n 0 ]
* 40 us: an unbypassed wake (17 us) still settles inside the run
tran 2n 40u 0 20n
wrdata wake_tran.dat pd xdut.xvar.tap1 xdut.xvar.tap2 xdut.ltop xdut.xmir.pb xdut.xmir.lg xdut.xmir.wk iref
.endc
.end
