cin: vctrl pin admittance at the operating point, bands 00 and 11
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

vvc vctrl 0 dc 0.3 ac 1

xdut vdd vss vctrl iref en b0 b1 clk_p clk_n pd alyon_vco

* clock loads: inputs of 2 x clkinv_4 and 20 fF of wire
cload_p clk_p vss 40f
cload_n clk_n vss 40f

.control
set num_threads=1
option numdgt=10
save vdd vvc#branch
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
* small-signal at the operating point: the tank is not oscillating
echo "vctrl_v band g_1mhz_us c_1mhz_pf c_100khz_pf c_10mhz_pf" > cin_table.txt
set cmin = 1e9
set cmax = -1e9
set npts = 0
foreach band 0 3
  if $band = 0
    alter vb0 dc=0
    alter vb1 dc=0
  else
    alter vb0 dc=$vdd_s
    alter vb1 dc=$vdd_s
  end
  foreach vc 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40
    alter vvc dc=$vc
    ac dec 1 100k 10meg
    let y = -i(vvc)
    let c = imag(y)/(2*pi*real(frequency))*1e12
    let g = real(y[1])*1e6
    let c0 = real(c[0])
    let c1 = real(c[1])
    let c2 = real(c[2])
    echo "$vc $band $&g $&c1 $&c0 $&c2" >> cin_table.txt
    if c1 < $cmin
      set cmin = "$&c1"
    end
    if c1 > $cmax
      set cmax = "$&c1"
    end
    let k = $npts + 1
    set npts = "$&k"
    destroy all
  end
end
if $npts = 46 & $cmin < $cmax
  echo "cin_min_pf = $cmin"
  echo "cin_max_pf = $cmax"
else
  echo "cin: $npts of 46 points, least $cmin, greatest $cmax"
  * voids the run
  let cin_min_pf = cin_points_missing
end
.endc
.end
