bank: band_bank capacitance step per bit and on-state q at 2.4 GHz

vdd vdd 0 {vdd}
* pins from kit inverters; each source sets its pin's level
vb0 vdd b0_n 0
vb1 vdd b1_n 0
xdb0 b0_n 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xdb1 b1_n 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1

* tank nodes near the oscillating tank's mean, differential ac drive
vcm cm 0 0.6
vacp outp cm dc 0 ac 0.5
vacn outn cm dc 0 ac -0.5

xdut outp outn b0 b1 vdd 0 band_bank

.control
set num_threads=1
option numdgt=10
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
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
  ac lin 1 2.4e9 2.4e9
  * admittance of one side into the differential drive
  let y = -i(vacp)/0.5
  let cc = real(imag(y)/(2*pi*2.4e9)*1e12)
  let qq = real(imag(y)/real(y))
  set c$band = "$&cc"
  set q$band = "$&qq"
  echo "band $band: $&cc pF a side, q $&qq"
  destroy all
end
let step0 = $c1 - $c0
let step1 = $c2 - $c0
let ratio = step1/step0
let qmin = $q1
if $q2 < qmin
  let qmin = $q2
end
if $q3 < qmin
  let qmin = $q3
end
echo "bank_step0_pf = $&step0"
echo "bank_step1_pf = $&step1"
echo "bank_step_ratio = $&ratio"
echo "bank_q_on_min = $&qmin"
.endc
.end
