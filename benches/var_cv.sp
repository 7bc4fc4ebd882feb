snapquad ring element C-V at 80 GHz

.include spice/snapquad_var.spice

* emitter end driven at its 1.4 V bias through 50 ohm, base end held at 2.25 V
vprobe probe 0 dc 1.4 ac 1
rprobe probe t 50
vbase base 0 dc 2.25

* tuning input through the loop-filter resistance
vtune tune_src 0 dc 0.5
rtune tune_src vtune 1k

* VGV as the bias block presents it
vgv gv_src 0 dc 0.89
rgv gv_src vgv 8.2k
cgv vgv 0 0.6p

xvar t base vtune vgv 0 snapquad_var

.control
let freq = 80e9
let ceff = vector(13)*0
let quality = vector(13)*0
let vox = vector(13)*0
let index = 0

* sweep VTUNE, small signal at the element's own DC bias
foreach tune 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7
  alter vtune dc = $tune
  op
  let vox[index] = abs(v(xvar.gate_a) - v(xvar.well))
  ac lin 1 80e9 80e9
  let admittance = -i(vprobe)/v(t)
  let ceff[index] = imag(admittance)/(2*pi*80e9)*1e15
  let quality[index] = imag(admittance)/real(admittance)
  let point_c = ceff[index]
  let point_q = quality[index]
  echo "vtune $tune V: ceff $&point_c fF, Q $&point_q"
  let index = index + 1
end

* count sign changes of dC/dVTUNE
let changes = 0
let previous = 0
let k = 1
while k < 13
  let slope = ceff[k] - ceff[k-1]
  if slope > 0
    let sign = 1
  else
    let sign = -1
  end
  if previous ne 0
    if sign ne previous
      let changes = changes + 1
    end
  end
  let previous = sign
  let k = k + 1
end

let ceff_lo = ceff[0]
let ceff_hi = ceff[12]
let q_lo = quality[0]
let q_hi = quality[12]
let vox_max = maximum(vox)
echo "ceff_lo_ff = $&ceff_lo"
echo "ceff_hi_ff = $&ceff_hi"
echo "cv_sign_changes = $&changes"
echo "q_lo = $&q_lo"
echo "q_hi = $&q_hi"
echo "vox_static_max_v = $&vox_max"
.endc

.end
