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

* output transformer, 160 GHz
* Each winding is split in two coupled halves, so that the centre taps carry the common mode. The
* series resistances give a Q of 12 at 80 GHz. The secondary centre is tied to VEE, which gives
* OUT_HP and OUT_HN a DC path as the pad protection would.
.subckt snapquad_xfmr P1 P2 CT S1 S2 VEE
* primary, 156 pH between P1 and P2, tuned by the cascode output capacitance
lp1 P1 mp1 55.7p
rp1 mp1 CT 3.27
lp2 CT mp2 55.7p
rp2 mp2 P2 3.27
* secondary, 46 pH, so the 100 ohm load reads as 450 ohm across the primary
ls1 S1 ms1 16.4p
rs1 ms1 VEE 0.96
ls2 VEE ms2 16.4p
rs2 ms2 S2 0.96
* coupling, 0.49 between halves for 0.7 between the whole windings
kp lp1 lp2 0.4
ks ls1 ls2 0.4
k11 lp1 ls1 0.49
k12 lp1 ls2 0.49
k21 lp2 ls1 0.49
k22 lp2 ls2 0.49
* oxide and substrate at each terminal
cox1 P1 sp1 2f
rsub1 sp1 VEE 400
cox2 P2 sp2 2f
rsub2 sp2 VEE 400
cox3 CT sct 2f
rsub3 sct VEE 400
cox4 S1 ss1 2f
rsub4 ss1 VEE 400
cox5 S2 ss2 2f
rsub5 ss2 VEE 400
.ends snapquad_xfmr
