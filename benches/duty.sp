duty: buffer duty cycle into its load at 2.4 GHz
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

* load per output: 2 x clkinv_4 and 20 fF of wire
xlp1 clk_p vss vss vdd vdd lp1 sky130_fd_sc_hd__clkinv_4
xlp2 clk_p vss vss vdd vdd lp2 sky130_fd_sc_hd__clkinv_4
xln1 clk_n vss vss vdd vdd ln1 sky130_fd_sc_hd__clkinv_4
xln2 clk_n vss vss vdd vdd ln2 sky130_fd_sc_hd__clkinv_4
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
save vdd xdut.outp xdut.outn clk_p clk_n
op
let vdd_v = v(vdd)
* search state in shell variables, which outlive destroy all
set vdd_s = "$&vdd_v"
set ftarget = 2.4e9
set best = 1e9
set bandbest = -1
* the search takes the static curve with vctrl stiff, as tune does
alter r3 r=1m
* band middles: 40 ns runs at 0.85 V, 20 cycles after 25 ns; the band
* whose middle is nearest 2.4 GHz holds it. Only 01 and 10 are tried,
* the nearest at every corner; a wrong band fails the post's frequency
* check, never passes (failure notes, CI over its time budget).
* 01 within 50 MHz: 10 lies 130 MHz or more below, not run
foreach band 1 2
  if $bandbest = 1
    if $best < 50e6
      break
    end
  end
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
  alter vvc dc=0.85
  tran 10p 40n 0 10p
  let vd = v(xdut.outp) - v(xdut.outn)
  meas tran ta when vd=0 rise=1 td=25n
  meas tran tb when vd=0 rise=21 td=25n
  let fq = 20/(tb - ta)
  let dist = abs($ftarget - fq)
  if dist < $best
    set best = "$&dist"
    set bandbest = $band
    set fa = "$&fq"
  end
  destroy all
end
echo "duty search: band $bandbest, 2.4 GHz lies $best Hz from its middle"
alter vb0 dc=0
alter vb1 dc=0
if $bandbest = 1
  alter vb0 dc=$vdd_s
end
if $bandbest = 2
  alter vb1 dc=$vdd_s
end
if $bandbest = 3
  alter vb0 dc=$vdd_s
  alter vb1 dc=$vdd_s
end
* second point from a Kvco of -150 MHz/V (mid-range Kvco of the tune
* bench), then secants on vctrl, inside 0.3..1.4 V, to 1 MHz
set va = 0.85
let vn = 0.85 + ($fa - $ftarget)/150e6
if vn < 0.3
  let vn = 0.3
end
if vn > 1.4
  let vn = 1.4
end
set vb = "$&vn"
alter vvc dc=$vb
tran 10p 40n 0 10p
let vd = v(xdut.outp) - v(xdut.outn)
meas tran ta when vd=0 rise=1 td=25n
meas tran tb when vd=0 rise=21 td=25n
let fq = 20/(tb - ta)
set fb = "$&fq"
destroy all
set vmid = $vb
set fmid = $fb
set it = 0
while $it < 8
  let vn = $vb + ($ftarget - $fb)*($vb - $va)/($fb - $fa)
  if vn < 0.3
    let vn = 0.3
  end
  if vn > 1.4
    let vn = 1.4
  end
  set vmid = "$&vn"
  alter vvc dc=$vmid
  tran 10p 40n 0 10p
  let vd = v(xdut.outp) - v(xdut.outn)
  meas tran ta when vd=0 rise=1 td=25n
  meas tran tb when vd=0 rise=21 td=25n
  let fq = 20/(tb - ta)
  set fmid = "$&fq"
  let err = fq - $ftarget
  set err_s = "$&err"
  destroy all
  if abs($err_s) < 1e6
    break
  end
  set va = $vb
  set fa = $fb
  set vb = $vmid
  set fb = $fmid
  let itn = $it + 1
  set it = "$&itn"
end
echo "duty search: vctrl $vmid V gives $fmid Hz"
* measured run through r3 once the oscillation is up; 10 ps steps read
* the duty within 0.03 % of 5 ps steps (ss_hot)
alter r3 r=500
alter vvc dc=$vmid
tran 10p 90n 0 10p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
wrdata duty.dat outp outn clk_p clk_n
.endc
.end
