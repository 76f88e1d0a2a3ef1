cvls: var_net large-signal capacitance per side against vctrl, describing function at 2.4 GHz

xdut outp outn vctrl ltop vdd 0 var_net
vdd vdd 0 {vdd}
* the tail mirror's ladder leg: 1.0 mA into ltop
ilad vdd ltop 1.0m
vc vctrl 0 dc 0.2
* antiphase sines about the oscillating tank's 0.5 V common mode
vp outp 0 dc 0.5 sin(0.5 0.55 2.4e9 0 0 90)
vn outn 0 dc 0.5 sin(0.5 0.55 2.4e9 0 0 270)
.control
set num_threads=1
* c and g from the fundamental of i(outp) over 8 periods after 50 ns,
* when the gates have settled (r_g c about 10 ns at ss_hot)
* amplitude per side 0.55 V (band 11) and 0.70 V (band 00) of the tank
let tp = 1/2.4e9
let nv = 14
let vcs = 0.2 + 0.1*vector(nv)
let amps = vector(2)
let amps[0] = 0.55
let amps[1] = 0.70
let cl = vector(28)
let ql = vector(28)
let ka = 0
while ka < 2
  let aa = amps[ka]
  alter @vp[sin] = [ 0.5 $&aa 2.4e9 0 0 90 ]
  alter @vn[sin] = [ 0.5 $&aa 2.4e9 0 0 270 ]
  let k = 0
  while k < nv
    let vv = vcs[k]
    alter vc dc = vv
    tran 4p 53.333n 50n 4p
    let ip = -i(vp)
    let ic = ip*cos(2*pi*2.4e9*time)
    let is = ip*sin(2*pi*2.4e9*time)
    meas tran a1 integ ic
    meas tran b1 integ is
    let cc = -b1*2/(8*tp)/(aa*2*pi*2.4e9)*1e15
    let gg = a1*2/(8*tp)/aa
    set cval = "$&cc"
    set qval = "$&gg"
    destroy all
    let cl[14*ka + k] = $cval
    let ql[14*ka + k] = 2*pi*2.4e9*$cval*1e-15/$qval
    let k = k + 1
  end
  let ka = ka + 1
end
echo "vctrl(V)  c at 0.55 V(fF)  q  c at 0.70 V(fF)  q"
let k = 0
while k < nv
  let a1 = vcs[k]
  let a2 = cl[k]
  let a3 = ql[k]
  let a4 = cl[14 + k]
  let a5 = ql[14 + k]
  echo "$&a1 $&a2 $&a3 $&a4 $&a5"
  let k = k + 1
end
* least step of c over 0.3 to 1.4 V, both amplitudes: the tank's frequency
* falls strictly only where it is positive
let d1 = cl[2,12] - cl[1,11]
let d2 = cl[16,26] - cl[15,25]
let dls = vecmin(d1)
if vecmin(d2) < dls
  let dls = vecmin(d2)
end
let cls_min = cl[1]
let cls_span = cl[12] - cl[1]
let qls_min = vecmin(ql)
echo "cls_step_min_ff = $&dls"
echo "cls_min_ff = $&cls_min"
echo "cls_span_ff = $&cls_span"
echo "qls_min = $&qls_min"
.endc
.end
