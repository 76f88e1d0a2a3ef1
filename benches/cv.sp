cv: var_net capacitance per side against vctrl at 2.4 GHz, small-signal, with its slope, span and q

xdut outp outn vctrl ltop vdd 0 var_net
vdd vdd 0 {vdd}
* the tail mirror's ladder leg: 1.0 mA into ltop
ilad vdd ltop 1.0m
vc vctrl 0 dc 0.2
* tank nodes at a 0.6 V common mode, driven differentially as in the
* oscillator, so the taps carry no fundamental current; the tank swing is
* not in it
vp outp 0 dc 0.6 ac 1
vn outn 0 dc 0.6 ac 1 180
.control
set num_threads=1
let npt = 53
let vcs = 0.2 + 0.025*vector(npt)
let cf = vector(npt)
let qf = vector(npt)
let k = 0
while k < npt
  alter vc dc = vcs[k]
  ac lin 1 2.4e9 2.4e9
  let yp = -i(vp)
  let cc = imag(yp)/(2*pi*2.4e9)*1e15
  let qq = imag(yp)/real(yp)
  set cval = "$&cc"
  set qval = "$&qq"
  destroy all
  let cf[k] = $cval
  let qf[k] = $qval
  let k = k + 1
end
* slope by forward differences, fF/V
let dcdv = (cf[1,npt-1] - cf[0,npt-2])/0.025
let dmin = vecmin(dcdv)
* intervals inside 0.5..1.2 V
let dwin = dcdv[12,39]
let wmin = vecmin(dwin)
let wmax = vecmax(dwin)
if wmin > 0
  let ratio = wmax/wmin
else
  let ratio = 1e9
  echo "dC/dVctrl is not positive inside 0.5..1.2 V: ratio printed as 1e9"
end
let cmin = cf[4]
let span = cf[48] - cf[4]
let qmin = vecmin(qf)
echo "Vctrl(V)  C(fF)  Q  dC/dV(fF/V, to next point)"
let k = 0
while k < npt - 1
  let a1 = vcs[k]
  let a2 = cf[k]
  let a3 = qf[k]
  let a4 = dcdv[k]
  echo "$&a1 $&a2 $&a3 $&a4"
  let k = k + 1
end
echo "dcdv_min_ff_v = $&dmin"
echo "dcdv_ratio = $&ratio"
echo "c_min_ff = $&cmin"
echo "c_span_ff = $&span"
echo "q_min = $&qmin"
.endc
.end
