duty: buffer duty cycle into its load at 2.4 GHz
* alyon-tank bench. The bench finds 2.4 GHz at its corner itself: it takes
* the frequency of each band at Vctrl 0.3 and 1.4 V, picks the band whose
* range holds 2.4 GHz nearest its middle, and searches Vctrl by secants
* from that band's two ends until the tank runs within 1 MHz of 2.4 GHz
* (each search run: 40 ns, frequency over 20 cycles after 25 ns, which
* fit in the run down to 1.35 GHz). Then
* one long run writes duty.dat (time, outp, outn, clk_p, clk_n) and
* meas.duty (the post script) checks the frequency (2.4 GHz +- 5 MHz) and
* takes the duty cycle of each output at vdd/2 over whole periods.
.include ../spice/alyon_vco.spice

vdd vdd 0 {vdd}
vss vss 0 0
iiref iref 0 50u
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vvc vctrl 0 0.8
xdut vdd vss vctrl iref en b0 b1 clk_p clk_n alyon_vco

* load per output: 2 x sky130_fd_sc_hd__clkinv_4 and 20 fF of wire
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

ikick xdut.outn xdut.outp pulse(0 5m 0 20p 20p 160p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd xdut.outp xdut.outn clk_p clk_n
op
let vdd_v = v(vdd)
* the search keeps its state in shell variables, which outlive `destroy all`
set vdd_s = "$&vdd_v"
set ftarget = 2.4e9
set best = 1e9
set bandbest = -1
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
  alter vvc dc=0.3
  tran 5p 40n 0 5p
  let vd = v(xdut.outp) - v(xdut.outn)
  meas tran ta when vd=0 rise=1 td=25n
  meas tran tb when vd=0 rise=21 td=25n
  let fq = 20/(tb - ta)
  set fhi = "$&fq"
  destroy all
  alter vvc dc=1.4
  tran 5p 40n 0 5p
  let vd = v(xdut.outp) - v(xdut.outn)
  meas tran ta when vd=0 rise=1 td=25n
  meas tran tb when vd=0 rise=21 td=25n
  let flo = 20/(tb - ta)
  * distance of 2.4 GHz from the band's middle, in units of its range
  let dist = abs($ftarget - ($fhi + flo)/2)/($fhi - flo)
  if dist < $best
    set best = "$&dist"
    set bandbest = $band
    set fa = "$fhi"
    set fb = "$&flo"
  end
  destroy all
end
echo "duty search: band $bandbest, 2.4 GHz lies $best of its range from the middle"
let b0v = 0
let b1v = 0
if $bandbest = 1
  let b0v = $vdd_s
end
if $bandbest = 2
  let b1v = $vdd_s
end
if $bandbest = 3
  let b0v = $vdd_s
  let b1v = $vdd_s
end
alter vb0 dc=$&b0v
alter vb1 dc=$&b1v
* secant search on Vctrl from the band's two ends (0.3 V: fa, 1.4 V: fb),
* kept inside 0.3..1.4 V, until the tank runs within 1 MHz of 2.4 GHz
set va = 0.3
set vb = 1.4
set vmid = 0.85
set fmid = 0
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
  tran 5p 40n 0 5p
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
echo "duty search: Vctrl $vmid V gives $fmid Hz"
* the measured run: 2 ps steps, so each clock edge (about 30 ps) is finely
* sampled (meas.duty asks for a step of T/40 or less at each crossing)
alter vvc dc=$vmid
tran 2p 80n 0 2p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
wrdata duty.dat outp outn clk_p clk_n
.endc
.end
