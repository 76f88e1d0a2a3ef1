pnoise: phase noise at 1 MHz from 2.4 GHz, a leeson estimate from .noise, band 01 at vctrl 0.8 V
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
iiref iref 0 50u

* pins from kit inverters; each source sets its pin's level
ven vdd en_n {vdd}
vb0 vdd b0_n 0
vb1 vdd b1_n 0
vpd vdd pd_n 0
xden en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xdpd pd_n vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xdb0 b0_n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1

* vctrl stiff: the loop filter's own noise is the pll's; ac 1 only because
* .noise needs an input source
vvc vctrl 0 dc 0.8 ac 1

xdut vdd vss vctrl iref en b0 b1 clk_p clk_n pd alyon_vco

* clock loads: inputs of 2 x clkinv_4 and 20 fF of wire
cload_p clk_p vss 40f
cload_n clk_n vss 40f

* kick: about 0.5 V on the tank at t = 0
ikick xdut.outn xdut.outp pulse(0 5m 0 20p 20p 160p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
alter vb0 dc=$vdd_s
save vdd xdut.outp xdut.outn
* frequency, amplitude and kvco
foreach vc 0.775 0.8 0.825
  alter vvc dc=$vc
  tran 5p 80n 0 5p
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  wrdata pn_v{$vc}.dat outp outn
  destroy all
end
alter vvc dc=0.8
save all
* gate k against its tap (segment 0's tap is vss), one side; then each tap
noise v(xdut.xvar.g0p) vvc dec 1 1meg 1meg
wrdata pn_noise_g0.dat onoise_spectrum
destroy all
noise v(xdut.xvar.g1p,xdut.xvar.tap1) vvc dec 1 1meg 1meg
wrdata pn_noise_g1.dat onoise_spectrum
destroy all
noise v(xdut.xvar.g2p,xdut.xvar.tap2) vvc dec 1 1meg 1meg
wrdata pn_noise_g2.dat onoise_spectrum
destroy all
noise v(xdut.xvar.g3p,xdut.ltop) vvc dec 1 1meg 1meg
wrdata pn_noise_g3.dat onoise_spectrum
destroy all
noise v(xdut.xvar.tap1) vvc dec 1 1meg 1meg
wrdata pn_noise_t1.dat onoise_spectrum
destroy all
noise v(xdut.xvar.tap2) vvc dec 1 1meg 1meg
wrdata pn_noise_t2.dat onoise_spectrum
destroy all
noise v(xdut.ltop) vvc dec 1 1meg 1meg
wrdata pn_noise_t3.dat onoise_spectrum
.endc
.end
