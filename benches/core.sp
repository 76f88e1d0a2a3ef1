core: vco_core negative conductance and tail headroom while oscillating

vdd vdd 0 {vdd}
* en from a kit inverter; the source sets en's level
ven vdd en_n {vdd}
xden en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vpd vdd pd_n 0
xdpd pd_n 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
iiref iref 0 50u
* stands for var_net's ladder: 752 ohm, 0.752 V at the 1.0 mA ladder leg
rlad ltop 0 752
xtm iref en tailm ltop vdd 0 pd tail_mirror
vtail tailm tail 0
xcore outp outn tail vdd 0 vco_core

* tank: 2 nH with 2.51 ohm series (q 12 at 2.4 GHz), 5 pF per side
ltank outp lm 2n
rtank lm outn 2.51
ctp outp 0 5p
ctn outn 0 5p

* ac drive: open at dc, a short at 2.2 GHz
vacp sp 0 dc 0 ac 0.5
vacn sn 0 dc 0 ac -0.5
cacp sp outp 1
cacn sn outn 1

* kick
ikick outn outp pulse(0 1m 0.1n 20p 20p 0.2n 1)

.control
set num_threads=1
save v(outp) v(outn) v(tail) v(vdd) i(vtail) i(vdd) i(vacp) i(vacn)
op
let itail_ma = i(vtail)*1000
let vcm_op_v = (v(outp)+v(outn))/2
let tail_vsd_op_v = v(vdd)-v(tail)
print itail_ma vcm_op_v tail_vsd_op_v

* core alone: the tank's known admittance taken out; the mim model has no
* bottom plate (add about 10% of the coupling mim)
ac lin 1 2.2e9 2.2e9
let w = 2*pi*2.2e9
let ytank = 1/(2.51 + j(w*2e-9))
let ip = -i(vacp) - j(w*5e-12)*0.5 - ytank
let in = -i(vacn) + j(w*5e-12)*0.5 + ytank
let ydiff = (ip - in)/2
let gneg_ms = -real(ydiff)*1000
let c_side_pf = imag(ip/0.5)/w*1e12
print gneg_ms c_side_pf

* oscillating: couplers opened, figures over whole cycles from 20 ns
alter cacp c=1e-18
alter cacn c=1e-18
tran 2p 30n 0 2p
let vdiff = v(outp)-v(outn)
let vsd = v(vdd)-v(tail)
let idd = -i(vdd)
meas tran tw0 when vdiff=0 rise=1 td=20n
meas tran tw1 when vdiff=0 rise=last
meas tran vsd_avg avg vsd from=tw0 to=tw1
meas tran vsd_min min vsd from=tw0 to=tw1
meas tran vp_max max v(outp) from=tw0 to=tw1
meas tran vp_min min v(outp) from=tw0 to=tw1
meas tran vn_max max v(outn) from=tw0 to=tw1
meas tran vn_min min v(outn) from=tw0 to=tw1
meas tran vp_avg avg v(outp) from=tw0 to=tw1
meas tran vn_avg avg v(outn) from=tw0 to=tw1
meas tran idd_avg avg idd from=tw0 to=tw1
let tail_vsd_v = vsd_avg
let tail_vsd_min_v = vsd_min
let amp_v = (vp_max - vp_min + vn_max - vn_min)/4
let vcm_osc_v = (vp_avg + vn_avg)/2
let idd_osc_ma = idd_avg*1000
print tail_vsd_v tail_vsd_min_v amp_v vcm_osc_v idd_osc_ma
.endc
.end
