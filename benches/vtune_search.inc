* VTUNE search, shared by the quad and pnoise benches
* Set f_aim first. Two short kicked runs and a secant step, clamped to 0.5 to 1.7 V, leave
* vtune_found. The second run steps toward f_aim, so that the secant interpolates. The tuning
* curve is flat from 0.5 to 1.1 V and steep from 1.1 to 1.4 V, so a secant taken on the flat
* part alone overshoots.
let vtune_try = vector(2)
let f_try = vector(2)
let vtune_try[0] = 1.1
let step = 0
while step < 2
  if step = 1
    if f_try[0] > f_aim
      let vtune_try[1] = 1.4
    else
      let vtune_try[1] = 0.8
    end
  end
  let v_now = vtune_try[step]
  alterparam vtune_set = $&v_now
  alterparam kick = 30m
  reset
  tran 0.2p 0.7n 0 0.2p
  rusage time
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(out_ip)=0 rise=20
  meas tran t_last when v(out_ip)=0 rise=44
  if t_last > t_first
    let f_try[step] = 24 / (t_last - t_first)
  else
    echo "error: the VTUNE search run at $&v_now V does not oscillate"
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
