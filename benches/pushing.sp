pushing: df/dvdd at vctrl 0.8 V, every band
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
iiref iref 0 50u

* pins from kit inverters on vdd, so they follow the supply; each source
* sets its pin's level
ven vdd en_n {vdd}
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
vvc vf 0 0.8
r3 vf vctrl 500
c3 vctrl vss 20p
* r3 bypassed until 40 ns: start-up's kick settles at the source
s3 vf vctrl hold vss stiff
vhold hold vss pwl(0 1 40n 1 40.1n 0)
.model stiff sw vt=0.5 vh=0.1 ron=1m roff=1e12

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
save vdd xdut.outp xdut.outn
op
let vnom = v(vdd)
let vlo = vnom - 0.025
let vhi = vnom + 0.025
set vlo_s = "$&vlo"
set vhi_s = "$&vhi"
* each supply from its own operating point: after a supply step the ladder
* leg's gate filter (about 1.8 us) holds the frequency off its dc value
foreach band 0 1 2 3
  foreach side 0 1
    if $side = 0
      set vs = $vlo_s
      set sname = lo
    else
      set vs = $vhi_s
      set sname = hi
    end
    alter vdd dc=$vs
    alter ven dc=$vs
    alter vb0 dc=0
    alter vb1 dc=0
    if $band = 1
      alter vb0 dc=$vs
    end
    if $band = 2
      alter vb1 dc=$vs
    end
    if $band = 3
      alter vb0 dc=$vs
      alter vb1 dc=$vs
    end
    tran 5p 90n 0 5p
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    wrdata push_b{$band}_{$sname}.dat outp outn
    destroy all
  end
end
.endc
.end
