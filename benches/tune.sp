tune: frequency, kvco, coverage and amplitude of one band, vctrl stepped through the sweep
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
* reference: the same 50 uA sink at every corner
iiref iref 0 50u

* pins from kit inverters; each source sets its pin's level
ven vdd en_n {vdd}
vb0 vdd b0_n {@B0@*vdd}
vb1 vdd b1_n {@B1@*vdd}
vpd vdd pd_n 0
xden en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xdpd pd_n vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xdb0 b0_n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1

* vctrl stiff, as the locked loop's filter capacitor holds it, and stepped
* 0.5 ns after each hold; tune.sh writes the schedule
vvc vctrl 0 pwl(@PWL@)

xdut vdd vss vctrl iref en b0 b1 clk_p clk_n pd alyon_vco

* clock loads: inputs of 2 x clkinv_4 and 20 fF of wire
cload_p clk_p vss 40f
cload_n clk_n vss 40f

* reltol 3e-4: at 1e-3 the frequency wobbled by 4 ppm with the step grid,
* near the settling rule's noise floor
.option reltol=3e-4

* kick: about 0.5 V on the tank at t = 0, so only the bias settles
ikick xdut.outn xdut.outp pulse(0 5m 0 20p 20p 160p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd xdut.outp xdut.outn xdut.xbank.a0 xdut.xbank.b0x xdut.xbank.a1 xdut.xbank.b1x xdut.xbank.g0 xdut.xbank.g1
op
* 5 ps steps: over 70 samples a period; the trapezoidal rule reads the
* tank about 5e-4 low at 2.6 GHz
tran 5p @TSTOP@ 0 5p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
wrdata tune_band.dat outp outn

* bank switch stress once oscillating: each node to vss, to its gate and
* across the switch (the kit rates nfet_01v8 at 1.95 V)
let s1 = abs(v(xdut.xbank.a0))
let s2 = abs(v(xdut.xbank.b0x))
let s3 = abs(v(xdut.xbank.a0) - v(xdut.xbank.g0))
let s4 = abs(v(xdut.xbank.b0x) - v(xdut.xbank.g0))
let s5 = abs(v(xdut.xbank.a0) - v(xdut.xbank.b0x))
let s6 = abs(v(xdut.xbank.a1))
let s7 = abs(v(xdut.xbank.b1x))
let s8 = abs(v(xdut.xbank.a1) - v(xdut.xbank.g1))
let s9 = abs(v(xdut.xbank.b1x) - v(xdut.xbank.g1))
let s10 = abs(v(xdut.xbank.a1) - v(xdut.xbank.b1x))
let smax = 0
foreach sv s1 s2 s3 s4 s5 s6 s7 s8 s9 s10
  meas tran stress max $sv from=@TMEAS@ to=@TSTOP@
  if stress > smax
    let smax = stress
  end
end
echo "bank_vmax_v = $&smax"
.endc
.end
