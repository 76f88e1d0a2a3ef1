tune: frequency, Kvco, coverage and amplitude, 4 bands x 26 Vctrl points
* alyon-tank bench. For each band code b1 b0 (0 = band 00, the highest, to
* 3 = band 11) and each Vctrl of the grid 0.20..1.40 V in 50 mV steps plus
* 1.50 V (the 17-point grid of the architecture with the points the second
* review added), one transient from the operating point; each writes
* tune_b<band>_v<vctrl>.dat (time, outp, outn) in the run folder, and
* meas.tune (the post script) takes frequency, Kvco, coverage and the
* amplitude from them. The bench also prints bank_vmax_v, the highest
* voltage across a band-bank switch's terminals in each run (second
* review, case 1: the kit rates nfet_01v8 at 1.95 V drain-gate and
* drain-body).
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
* the bench's reference: 50 uA sunk from the iref pin, the same at every
* corner (an input requirement of the datasheet)
iiref iref 0 50u
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vvc vctrl 0 0.2
xdut vdd vss vctrl iref en b0 b1 clk_p clk_n alyon_vco

* clock loads, lumped: the input of 2 x sky130_fd_sc_hd__clkinv_4
* (10 fF each, from the kit's Liberty) and 20 fF of wire per output. The
* duty and idd benches drive the kit cells themselves; here the loads only
* set the buffer's own swing, two stages from the tank, and lumping them
* takes a third of the devices out of each of these many runs.
cload_p clk_p vss 40f
cload_n clk_n vss 40f

* Kick: a 5 mA differential current pulse of 0.2 ns into the tank at t = 0
* puts about 0.5 V across it, so each run starts near its final amplitude
* and only the bias has to settle (review R10).
ikick xdut.outn xdut.outp pulse(0 5m 0 20p 20p 160p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* run length: the gates, stepped by about 40 mV as the tank's common mode
* falls at start-up, relax with up to 11.4 ns (ss_hot) and the error must be
* under 1e-4 before the first of three 20-cycle windows spaced by tau = 12 ns
* (meas.tune --tau-ns in the post line): about 45 + 2 x 12 + 10 ns; at
* 80 ns the windows of ss_cold's 1.1-1.3 V points spread by up to 97 ppm
* (first full run), so 90 ns
let tstop = 90e-9
* tmax 5 ps: the step that the runs take (tmax, not the truncation error,
* sets it). Over 70 samples a period, so crossing interpolation adds under
* 1e-5. The trapezoidal rule reads an LC oscillator low by about
* (w h)^2/12, 5e-4 at 2.6 GHz with h = 5 ps (one tt point, band 10 at
* 0.9 V: 2.21878 GHz at 4 ps, 2.21766 GHz at 8 ps, in line with it).
save vdd xdut.outp xdut.outn xdut.xbank.a0 xdut.xbank.b0x xdut.xbank.a1 xdut.xbank.b1x xdut.xbank.g0 xdut.xbank.g1
op
let vdd_v = v(vdd)
* a shell variable: it outlives `destroy all`
set vdd_s = "$&vdd_v"
foreach band 0 1 2 3
  if $band = 0
    alter vb0 dc=0
    alter vb1 dc=0
  end
  if $band = 1
    alter vb0 dc=$vdd_s
    alter vb1 dc=0
  end
  if $band = 2
    alter vb0 dc=0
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
    * band-bank switch stress over the last 20 ns: each node to the
    * substrate (vss), to its switch's gate, and across the switch; every
    * value printed under bank_vmax_v is judged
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
