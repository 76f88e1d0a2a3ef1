startup: enable to 90% of the final amplitude, bands 00 and 11 at vctrl 0.3 and 1.4 V
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
iiref iref 0 50u

* pins from kit inverters; each source sets its pin's level; en rises
* at 5 ns
ven vdd en_n pwl(0 0 5n 0 5.05n {vdd})
vb0 vdd b0_n 0
vb1 vdd b1_n 0
vpd vdd pd_n 0
xden en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xdpd pd_n vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xdb0 b0_n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1

* loop filter's last section: r3 c3 alone put a pole near 16 MHz,
* several times the 1-2 MHz bandwidth of a loop on a 100 MHz reference;
* the pin's own capacitance (bench cin) adds to c3
vvc vf 0 0.3
r3 vf vctrl 500
c3 vctrl vss 20p

xdut vdd vss vctrl iref en b0 b1 clk_p clk_n pd alyon_vco

* clock loads: inputs of 2 x clkinv_4 and 20 fF of wire
cload_p clk_p vss 40f
cload_n clk_n vss 40f

* kick: 1.6 fC at the enable edge, under 1 mV on the tank
ikick xdut.outn xdut.outp pulse(0 20u 5n 10p 10p 70p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd xdut.outp xdut.outn
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
foreach band 0 3
  if $band = 0
    alter vb0 dc=0
    alter vb1 dc=0
  else
    alter vb0 dc=$vdd_s
    alter vb1 dc=$vdd_s
  end
  foreach vc 0.3 1.4
    alter vvc dc=$vc
    * the enable kicks vctrl through the varactors (about 27 ns to settle):
    * three 20 ns windows 30 ns apart after start-up
    * 10 ps steps: t90 within 0.2 % of 5 ps (ss_hot)
    tran 10p 160n 0 10p
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    wrdata startup_b{$band}_v{$vc}.dat outp outn
    destroy all
  end
end
.endc
.end
