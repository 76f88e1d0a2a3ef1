wake_osc: pd falling, then en, to the frequency within 0.1% of a start from standby; band 00, vctrl 0.8 V
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 50 uA sink that complies down to 0.1 V: in power-down the pin falls
biref iref 0 i = 50u * min(1, max(v(iref), 0) / 0.1)

* pins from kit inverters; pd falls at 50 ns, en rises after it
ven vdd en_n pwl(0 0 50n 0 50.05n {vdd})
vb0 vdd b0_n 0
vb1 vdd b1_n 0
vpd vdd pd_n pwl(0 {vdd} 50n {vdd} 50.05n 0)
xden en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xdpd pd_n vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xdb0 b0_n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1

vvc vctrl 0 0.8

xdut vdd vss vctrl iref en b0 b1 clk_p clk_n pd alyon_vco

* clock loads: inputs of 2 x clkinv_4 and 20 fF of wire
cload_p clk_p vss 40f
cload_n clk_n vss 40f

* kick: 1.6 fC at the enable edge
ikick xdut.outn xdut.outp pulse(0 20u 50n 10p 10p 70p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save vdd xdut.outp xdut.outn
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
destroy all

* en 0, 300 and 600 ns after pd falls; the reference starts from standby
foreach d 0 300 600
  let ten = 50e-9 + $d * 1e-9
  let ten2 = ten + 50e-12
  let tstop = ten + 250e-9
  * with en at once the bias sets the settling: 600 ns
  if tstop < 650e-9
    let tstop = 650e-9
  end
  alter @ven[pwl] = [ 0 0 $&ten 0 $&ten2 $vdd_s ]
  alter @ikick[pulse] = [ 0 20u $&ten 10p 10p 70p 1 ]
  tran 5p $&tstop 0 5p
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  wrdata wakeosc_d{$d}.dat outp outn
  destroy all
end
alter @vpd[pwl] = [ 0 0 50n 0 ]
alter @ven[pwl] = [ 0 0 50n 0 50.05n $vdd_s ]
alter @ikick[pulse] = [ 0 20u 50n 10p 10p 70p 1 ]
tran 5p 300n 0 5p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
wrdata wakeosc_ref.dat outp outn
.endc
.end
