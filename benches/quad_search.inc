* snapquad VTUNE search and recorded run, shared by quad and skew
.control
* search VTUNE
* The search runs start with EN high, and the recorded run, which starts with EN low, reads
* 0.9 to 1.5 GHz above them at the same VTUNE, so the search aims 1.1 GHz low.
let f_aim = 78.9e9
alterparam en_idle = 1
.include benches/vtune_search.inc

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
