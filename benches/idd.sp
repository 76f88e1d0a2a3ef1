idd: supply current at 1.8 V, 27 C, typical, every band
* alyon-tank bench. For each band, one transient at Vctrl 0.8 V from the
* operating point, oscillating (a failed operating point can leave the
* logic metastable, so the current is taken from a transient); each writes
* idd_b<band>.dat (time, outp, outn, i(vdd)) and meas.idd (the post
* script) averages the supply current over whole cycles once settled and
* prints the worst band. The current includes the 50 uA reference branch
* and both clock channels into their loads.
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
iiref iref 0 50u
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vvc vctrl 0 0.8
xdut vdd vss vctrl iref en b0 b1 clk_p clk_n alyon_vco

* the load inverters run from their own supply, so their current is not
* the IP's
vddl vddl 0 {vdd}
xlp1 clk_p vss vss vddl vddl lp1 sky130_fd_sc_hd__clkinv_4
xlp2 clk_p vss vss vddl vddl lp2 sky130_fd_sc_hd__clkinv_4
xln1 clk_n vss vss vddl vddl ln1 sky130_fd_sc_hd__clkinv_4
xln2 clk_n vss vss vddl vddl ln2 sky130_fd_sc_hd__clkinv_4
cwp clk_p vss 20f
cwn clk_n vss 20f
clp1 lp1 vss 5f
clp2 lp2 vss 5f
cln1 ln1 vss 5f
cln2 ln2 vss 5f

ikick xdut.outn xdut.outp pulse(0 5m 0 20p 20p 160p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd xdut.outp xdut.outn vdd#branch
op
let vdd_v = v(vdd)
* a shell variable: it outlives `destroy all`
set vdd_s = "$&vdd_v"
foreach band 0 1 2 3
  let b0v = 0
  let b1v = 0
  if $band = 1
    let b0v = $vdd_s
  end
  if $band = 2
    let b1v = $vdd_s
  end
  if $band = 3
    let b0v = $vdd_s
    let b1v = $vdd_s
  end
  alter vb0 dc=$&b0v
  alter vb1 dc=$&b1v
  tran 5p 80n 0 5p
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  wrdata idd_b{$band}.dat outp outn vdd#branch
  destroy all
end
.endc
.end
