snapquad tune bench
.include spice/snapquad.spice

.param vtune_set=1.1

* supply, 0.2 ohm source
vsupply vsup 0 {vdd}
rsupply vsup vcc 0.2

* reference current
iref vcc iref 0.5m
riref vcc iref 1meg

* enable held high through 1 kohm
ven en_src 0 {vdd}
ren en_src en 1k

* tuning voltage through the loop-filter resistance
vtune_src vtune_in 0 {vtune_set}
rtune vtune_in vtune 1k

* 50 ohm loads and the 100 ohm differential load
rl_ip out_ip 0 50
rl_qp out_qp 0 50
rl_in out_in 0 50
rl_qn out_qn 0 50
rl_h out_hp out_hn 100

* quadrature kick of about 10 mV on the tanks: 0.8 fC into 80 fF, I first, Q a quarter period later
ikick_ip 0 b_ip pwl(0 0 20p 0 21p 0.8m 22p 0)
ikick_in b_in 0 pwl(0 0 20p 0 21p 0.8m 22p 0)
ikick_qp 0 b_qp pwl(0 0 23p 0 24p 0.8m 25p 0)
ikick_qn b_qn 0 pwl(0 0 23p 0 24p 0.8m 25p 0)

.options method=gear reltol=1e-4
.save v(vtune) v(out_ip) v(out_qp) v(out_in) v(out_qn)
.include benches/stress_save.inc
.tran 0.2p 1.5n 0 0.2p

.control
foreach level 0.5 0.8 1.1 1.4 1.7
  alterparam vtune_set = $level
  reset
  run
  rusage time
  .include benches/stress_vectors.inc
  write tune_{$level}.raw v(vtune) v(out_ip) v(out_qp) v(out_in) v(out_qn) $stressvecs
  destroy all
end
.endc
