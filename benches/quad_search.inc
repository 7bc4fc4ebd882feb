* snapquad VTUNE search and recorded run, shared by quad and skew
.control
* search VTUNE, two short runs and a secant step, clamped to 0.5 to 1.7 V
* The search runs start with EN high, and the recorded run, which starts with EN low, reads
* 0.9 to 1.5 GHz above them at the same VTUNE, so the search aims 1.1 GHz low.
let f_aim = 78.9e9
let vtune_try = vector(2)
let f_try = vector(2)
let vtune_try[0] = 1.1
let step = 0
while step < 2
  if step = 1
    if f_try[0] > 80e9
      let vtune_try[1] = 1.4
    else
      let vtune_try[1] = 0.8
    end
  end
  let v_now = vtune_try[step]
  alterparam vtune_set = $&v_now
  alterparam en_idle = 1
  alterparam kick = 30m
  reset
  tran 0.2p 0.7n 0 0.2p
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(out_ip)=0 rise=20
  meas tran t_last when v(out_ip)=0 rise=44
  if t_last > t_first
    let f_try[step] = 24 / (t_last - t_first)
  else
    echo "quad: error: the VTUNE search run at $&v_now V does not oscillate"
    quit 1
  end
  destroy tran1
  let step = step + 1
end
let slope = (f_try[1] - f_try[0]) / (vtune_try[1] - vtune_try[0])
let vtune_found = vtune_try[1] + (f_aim - f_try[1]) / slope
if vtune_found < 0.5
  let vtune_found = 0.5
end
if vtune_found > 1.7
  let vtune_found = 1.7
end
echo "vtune_v = $&vtune_found"

* recorded run, EN pulsed, growth from noise alone
alterparam vtune_set = $&vtune_found
alterparam en_idle = 0
alterparam kick = 0
reset
run
rusage time
.include benches/stress_vectors.inc
write quad.raw v(vsup) i(vsupply) v(vcc) v(en) v(vbn) v(out_ip) v(out_qp) v(out_in) v(out_qn) v(out_hp) v(out_hn) v(b_ip) v(b_qp) v(b_in) v(b_qn) $stressvecs
.endc
