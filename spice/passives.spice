* snapquad passives, lumped pi models

* tank coil, 50 pH, Q of 12 at 80 GHz
* The series resistance sets Q at 80 GHz; the shunt branches are the
* coil's oxide capacitance to substrate with its loss.
.subckt snapquad_coil a b vee
l1 a m 50p
r1 m b 2.09
cox1 a s1 2f
rsub1 s1 vee 400
cox2 b s2 2f
rsub2 s2 vee 400
.ends snapquad_coil
