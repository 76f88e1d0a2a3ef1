cv: var_net capacitance per side vs Vctrl at 2.4 GHz (small-signal), with its slope, span and Q
* Plain ngspice deck; signoff supplies models, corner, .temp and {vdd}.
* The tank nodes sit at a 0.6 V common mode and are driven differentially (ac 1 and ac 1 at 180 deg), as
* in the oscillator, so the taps carry no fundamental current. C per side = Im(Y_outp)/w; Q = Im/Re.
* Vctrl 0.2..1.5 V in 25 mV steps (53 points); dC/dVctrl by differences of neighbouring points.
* Prints: dcdv_min_ff_v (least dC/dVctrl over 0.2..1.5 V, fF/V), dcdv_ratio (max/min of dC/dVctrl over
* the 28 intervals inside 0.5..1.2 V; 1e9 if the least is not positive), c_min_ff (C at 0.3 V, fF),
* c_span_ff (C(1.4 V) - C(0.3 V), fF), q_min (least Q over 0.2..1.5 V).
* Small-signal: the tank swing (0.3..0.55 V per side) is not in it; see the datasheet for the
* describing-function figures. (The describing-function runs were made with a
* 0.2 mA ladder of five times the resistance; the taps are the same.)
xdut outp outn vctrl ltop vdd 0 var_net
vdd vdd 0 {vdd}
* the tail mirror's ladder leg (another block): an ideal 1.0 mA from vdd into ltop
ilad vdd ltop 1.0m
vc vctrl 0 dc 0.2
* tank nodes held at a 0.6 V common mode; differential drive, so each tap sees no fundamental
* current, as in the oscillator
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
* dC/dVctrl by forward differences between 25 mV points, in fF/V
let dcdv = (cf[1,npt-1] - cf[0,npt-2])/0.025
let dmin = vecmin(dcdv)
* intervals inside 0.5..1.2 V: points 12..40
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
