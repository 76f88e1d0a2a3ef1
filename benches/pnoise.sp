pnoise: phase noise at 1 MHz from 2.4 GHz, a Leeson estimate from .noise
* alyon-tank bench; its figures are an estimate, not a phase-noise
* simulation. At band 01, Vctrl 0.8 V (near 2.4 GHz at tt; the frequency
* is printed): three transients at Vctrl 0.775, 0.8 and 0.825 V give the
* frequency, the amplitude and Kvco; .noise at 1 MHz, at the operating
* point, gives the noise voltage of each varactor gate against its tap and
* of each tap. meas.pnoise (the post script) prints each term and their
* sum (see its text for the assumptions).
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
iiref iref 0 50u
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
* ac 1: .noise needs an input source with an AC value (the figure does not use it)
vvc vctrl 0 dc 0.8 ac 1
xdut vdd vss vctrl iref en b0 b1 clk_p clk_n alyon_vco
cload_p clk_p vss 40f
cload_n clk_n vss 40f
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
