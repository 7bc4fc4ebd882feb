* snapquad passives, lumped pi models

.include coils.spice

* tank coils, two centre-tapped spirals with their taps on P
* Each half presents 50 pH with a Q of 12 at 80 GHz in the quadrature mode. The coupling
* inside a pair lifts the pair's common mode well above the quadrature mode, which is
* what holds the two halves of a pair in antiphase. The shunt branches are the coil's
* oxide capacitance to substrate with its loss.
.subckt snapquad_coils b_ip b_in b_qp b_qn p vee
l_ip b_ip m_ip {coil_l_half}
r_ip m_ip p {coil_r_half}
l_in b_in m_in {coil_l_half}
r_in m_in p {coil_r_half}
l_qp b_qp m_qp {coil_l_half}
r_qp m_qp p {coil_r_half}
l_qn b_qn m_qn {coil_l_half}
r_qn m_qn p {coil_r_half}
k_i l_ip l_in {coil_k_pair}
k_q l_qp l_qn {coil_k_pair}
k_ip_qp l_ip l_qp {coil_k_ip_qp}
k_ip_qn l_ip l_qn {coil_k_ip_qn}
k_in_qp l_in l_qp {coil_k_in_qp}
k_in_qn l_in l_qn {coil_k_in_qn}
cox_ip b_ip s_ip 2f
rsub_ip s_ip vee 400
cox_in b_in s_in 2f
rsub_in s_in vee 400
cox_qp b_qp s_qp 2f
rsub_qp s_qp vee 400
cox_qn b_qn s_qn 2f
rsub_qn s_qn vee 400
cox_p p s_p 4f
rsub_p s_p vee 200
.ends snapquad_coils

* output transformer, 160 GHz
* Each winding is split in two coupled halves, so that the centre taps carry the common mode. The
* series resistances give a Q of 12 at 80 GHz. The secondary centre is tied to VEE, which gives
* OUT_HP and OUT_HN a DC path as the pad protection would.
.subckt snapquad_xfmr P1 P2 CT S1 S2 VEE
* primary, 132 pH between P1 and P2, tuned by the Nx=4 cascodes' output capacitance near 145 GHz
lp1 P1 mp1 47p
rp1 mp1 CT 2.757
lp2 CT mp2 47p
rp2 mp2 P2 2.757
* secondary, 84 pH
* It reflects a lower load than the 50 pH winding did, which with the larger buffer current
* gives the same output at slow from a 20% smaller collector swing, so the cascodes stay under
* 1.5 V at fast and 0 C.
ls1 S1 ms1 30p
rs1 ms1 VEE 1.760
ls2 VEE ms2 30p
rs2 ms2 S2 1.760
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

* 160 GHz input match coil, one a side between CM_I or CM_Q and the buffer
* 37 pH resonates the emitter capacitors, the coupling and the buffer pair's input capacitance
* in series near 160 GHz, which lifts the pair's base voltage about five times over a plain
* 10 fF coupling.
* Q of 12 at 80 GHz like the other coils, with its oxide and substrate at each end.
.subckt snapquad_match_coil A B VEE
l1 A m 37p
r1 m B 1.550
coxa A sa 2f
rsuba sa VEE 400
coxb B sb 2f
rsubb sb VEE 400
.ends snapquad_match_coil
