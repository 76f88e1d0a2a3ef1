startup: time from enable to 90% of the final amplitude
* alyon-tank bench. Band 00 and band 11, each at Vctrl 0.3 and 1.4 V: four
* transients from the disabled operating point. en rises at 5 ns; the only
* kick is a differential current pulse of 20 uA for 80 ps at the enable
* edge, 1.6 fC, under 1 mV on the tank's differential capacitance of
* 1.7 pF or more (architecture, Measurement; review R9). Each run writes
* startup_b<band>_v<vctrl>.dat (time, outp, outn); meas.startup (the post
* script) takes t90 from the envelope of outp - outn.
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
iiref iref 0 50u
ven en 0 pwl(0 0 5n 0 5.05n {vdd})
vb0 b0 0 0
vb1 b1 0 0
vvc vctrl 0 0.3
xdut vdd vss vctrl iref en b0 b1 clk_p clk_n alyon_vco

* clock loads, lumped: the input of 2 x sky130_fd_sc_hd__clkinv_4
* (10 fF each, from the kit's Liberty) and 20 fF of wire per output. The
* duty and idd benches drive the kit cells themselves; here the loads only
* set the buffer's own swing, two stages from the tank, and lumping them
* takes a third of the devices out of each of these many runs.
cload_p clk_p vss 40f
cload_n clk_n vss 40f

ikick xdut.outn xdut.outp pulse(0 20u 5n 10p 10p 70p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd xdut.outp xdut.outn
op
let vdd_v = v(vdd)
* a shell variable: it outlives `destroy all`
set vdd_s = "$&vdd_v"
foreach band 0 3
  if $band = 0
    alter vb0 dc=0
    alter vb1 dc=0
  end
  if $band = 3
    alter vb0 dc=$vdd_s
    alter vb1 dc=$vdd_s
  end
  foreach vc 0.3 1.4
    alter vvc dc=$vc
    * 100 ns: three 20 ns windows spaced 20 ns (or tau, if longer) apart after a
    * start-up of up to 30 ns, and more than 3 x t90 (meas.startup checks both)
    tran 5p 100n 0 5p
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    wrdata startup_b{$band}_v{$vc}.dat outp outn
    destroy all
  end
end
.endc
.end
