snapquad skew bench, VTUNE 1.7 V
.include spice/snapquad.spice

* 2 fF of extra tank capacitance on the I pair
xskew_ip b_ip 0 cap_cmim w=1.1e-6 l=1.1e-6
xskew_in b_in 0 cap_cmim w=1.1e-6 l=1.1e-6

.include benches/quad.inc

.control
alterparam vtune_set = 1.7
reset
run
rusage time
.include benches/stress_vectors.inc
write quad.raw v(vsup) i(vsupply) v(vcc) v(en) v(vbn) v(out_ip) v(out_qp) v(out_in) v(out_qn) v(out_hp) v(out_hn) v(b_ip) v(b_qp) v(b_in) v(b_qn) $stressvecs
.endc
