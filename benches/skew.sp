snapquad skew bench
.include spice/snapquad.spice

* 2 fF of extra tank capacitance on the I pair
xskew_ip b_ip 0 cap_cmim w=1.1e-6 l=1.1e-6
xskew_in b_in 0 cap_cmim w=1.1e-6 l=1.1e-6

.include benches/quad.inc
.include benches/quad_search.inc
