pushing: frequency pushing df/dVDD at Vctrl 0.8 V, every band
* alyon-tank bench. For each band, two transients from the operating point
* at vdd - 25 mV and vdd + 25 mV (the enable and band pins follow the
* supply, as CMOS drivers on it would); each writes push_b<band>_lo.dat or
* _hi.dat (time, outp, outn) and meas.pushing (the post script) prints
* the worst band's |df/dVDD|.
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
iiref iref 0 50u
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vvc vctrl 0 0.8
xdut vdd vss vctrl iref en b0 b1 clk_p clk_n alyon_vco

* clock loads, lumped: the input of 2 x sky130_fd_sc_hd__clkinv_4
* (10 fF each, from the kit's Liberty) and 20 fF of wire per output. The
* duty and idd benches drive the kit cells themselves; here the loads only
* set the buffer's own swing, two stages from the tank, and lumping them
* takes a third of the devices out of each of these many runs.
cload_p clk_p vss 40f
cload_n clk_n vss 40f

* kick as in tune: about 0.5 V on the tank at t = 0
ikick xdut.outn xdut.outp pulse(0 5m 0 20p 20p 160p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd xdut.outp xdut.outn
op
let vnom = v(vdd)
let vlo = vnom - 0.025
let vhi = vnom + 0.025
* shell variables: they outlive `destroy all`
set vlo_s = "$&vlo"
set vhi_s = "$&vhi"
foreach band 0 1 2 3
  foreach side 0 1
    if $side = 0
      let vs = $vlo_s
      set sname = lo
    else
      let vs = $vhi_s
      set sname = hi
    end
    let b0v = 0
    let b1v = 0
    if $band = 1
      let b0v = vs
    end
    if $band = 2
      let b1v = vs
    end
    if $band = 3
      let b0v = vs
      let b1v = vs
    end
    alter vdd dc=$&vs
    alter ven dc=$&vs
    alter vb0 dc=$&b0v
    alter vb1 dc=$&b1v
    tran 5p 80n 0 5p
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    wrdata push_b{$band}_{$sname}.dat outp outn
    destroy all
  end
end
.endc
.end
