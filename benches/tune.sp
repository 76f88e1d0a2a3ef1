tune: frequency, kvco, coverage and amplitude, 4 bands x 26 vctrl points
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
* reference: the same 50 uA sink at every corner
iiref iref 0 50u

* pins from kit inverters; each source sets its pin's level
ven vdd en_n {vdd}
vb0 vdd b0_n 0
vb1 vdd b1_n 0
xden en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xdb0 b0_n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1

* vctrl stiff, as the locked loop's filter capacitor holds it; through
* r3 (c3 + c_pin), about 45 ns, it would set the settling of every point
vvc vctrl 0 0.2

xdut vdd vss vctrl iref en b0 b1 clk_p clk_n alyon_vco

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
* 90 ns: three 20-cycle windows 12 ns apart once the gates (up to
* 11.4 ns at ss_hot) have settled
let tstop = 90e-9
* 5 ps steps: over 70 samples a period; the trapezoidal rule reads the
* tank about 5e-4 low at 2.6 GHz
save vdd xdut.outp xdut.outn xdut.xbank.a0 xdut.xbank.b0x xdut.xbank.a1 xdut.xbank.b1x xdut.xbank.g0 xdut.xbank.g1
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
foreach band 0 1 2 3
  alter vb0 dc=0
  alter vb1 dc=0
  if $band = 1
    alter vb0 dc=$vdd_s
  end
  if $band = 2
    alter vb1 dc=$vdd_s
  end
  if $band = 3
    alter vb0 dc=$vdd_s
    alter vb1 dc=$vdd_s
  end
  foreach vc 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.50
    alter vvc dc=$vc
    tran 5p $&tstop 0 5p
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    wrdata tune_b{$band}_v{$vc}.dat outp outn
    * bank switch stress over the last 20 ns: each node to vss, to its
    * gate, and across the switch (the kit rates nfet_01v8 at 1.95 V)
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
    foreach sv s1 s2 s3 s4 s5 s6 s7 s8 s9 s10
      meas tran bank_vmax_v max $sv from=70n to=90n
    end
    destroy all
  end
end
.endc
.end
