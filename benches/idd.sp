idd: supply current active in every band, in standby (en = 0) and in power-down (pd = 1)
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 50 uA sink that complies down to 0.1 V: in power-down the pin falls
biref iref 0 i = 50u * min(1, max(v(iref), 0) / 0.1)

* pins from kit inverters, each source setting its pin's level; drivers
* and loads on their own supply, since their current is not the ip's
vddl vddl 0 {vdd}
ven vddl en_n {vdd}
vb0 vddl b0_n 0
vb1 vddl b1_n 0
vpd vddl pd_n 0
xden en_n vss vss vddl vddl en sky130_fd_sc_hd__inv_1
xdpd pd_n vss vss vddl vddl pd sky130_fd_sc_hd__inv_1
xdb0 b0_n vss vss vddl vddl b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n vss vss vddl vddl b1 sky130_fd_sc_hd__inv_1

* vctrl stiff: the pin draws no dc current
vvc vctrl 0 0.8

xdut vdd vss vctrl iref en b0 b1 clk_p clk_n pd alyon_vco

* load per output: 2 x clkinv_4 and 20 fF of wire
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

* kick: about 0.5 V on the tank at t = 0
ikick xdut.outn xdut.outp pulse(0 5m 0 20p 20p 160p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd iref xdut.outp xdut.outn vdd#branch
op
* the reference pin, where the external sink must comply
let iref_v = v(iref)
echo "iref_pin_v = $&iref_v"
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"

* standby, band 00: reference and ladder leg on
alter ven dc=0
alter @ikick[pulse] = [ 0 0 0 20p 20p 160p 1 ]
tran 0.1n 100n
wrdata idd_standby.dat vdd#branch
destroy all

* power-down, en low and en high
alter vpd dc=$vdd_s
tran 1n 200n
wrdata idd_pd_en0.dat vdd#branch iref
destroy all
alter ven dc=$vdd_s
tran 1n 200n
wrdata idd_pd_en1.dat vdd#branch iref
destroy all
alter vpd dc=0
alter @ikick[pulse] = [ 0 5m 0 20p 20p 160p 1 ]

* oscillating, vctrl 0.8 V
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
  * 10 ps steps: the current within 0.01% of 5 ps, at half the cost
  tran 10p 80n 0 10p
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  wrdata idd_b{$band}.dat outp outn vdd#branch
  destroy all
end
.endc
.end
