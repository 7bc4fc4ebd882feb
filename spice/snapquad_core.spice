* snapquad Colpitts core

.subckt snapquad_core B_IP B_QP B_IN B_QN P CM_I CM_Q VBN VBP VTUNE VGV VCC VEE

* I+ half
* 6 separate Nx=1 instances at 1 mA each. At 2 mA a unit the slow corner at 85 C loses
* half its negative conductance to high injection. Six draws also average the area spread.
xq_ip1 C_IP B_IP E_IP VEE npn13G2 Nx=1
xq_ip2 C_IP B_IP E_IP VEE npn13G2 Nx=1
xq_ip3 C_IP B_IP E_IP VEE npn13G2 Nx=1
xq_ip4 C_IP B_IP E_IP VEE npn13G2 Nx=1
xq_ip5 C_IP B_IP E_IP VEE npn13G2 Nx=1
xq_ip6 C_IP B_IP E_IP VEE npn13G2 Nx=1
* 20 fF: the emitter half of the Colpitts divider, returned to the pair's common node.
* 40 fF cost 6 fF of tank capacitance and half the swing.
xce_ip E_IP CM_I cap_cmim w=3.6e-6 l=3.6e-6
* 6 mA tail, two Nx=6 mirror outputs at the reference's current density
xqt_ip1 T_IP VBN TE_IP1 VEE npn13G2 Nx=6
xqt_ip2 T_IP VBN TE_IP2 VEE npn13G2 Nx=6
xrt_ip1 TE_IP1 VEE VEE rppd w=3e-6 l=0.9e-6 b=0
xrt_ip2 TE_IP2 VEE VEE rppd w=3e-6 l=0.9e-6 b=0
* 40 ohm drops 0.24 V, so the tail stays under 1.5 V at fast, and hides its collector capacitance
xri_ip E_IP T_IP VEE rppd w=6e-6 l=0.66e-6 b=0
* 10 ohm collector feed with 1 pF local decoupling keeps each collector an AC ground
xrc_ip VCC C_IP VEE rppd w=20e-6 l=0.5e-6 b=0
xcc_ip C_IP VEE cap_cmim w=25.8e-6 l=25.8e-6

* Q+ half
xq_qp1 C_QP B_QP E_QP VEE npn13G2 Nx=1
xq_qp2 C_QP B_QP E_QP VEE npn13G2 Nx=1
xq_qp3 C_QP B_QP E_QP VEE npn13G2 Nx=1
xq_qp4 C_QP B_QP E_QP VEE npn13G2 Nx=1
xq_qp5 C_QP B_QP E_QP VEE npn13G2 Nx=1
xq_qp6 C_QP B_QP E_QP VEE npn13G2 Nx=1
xce_qp E_QP CM_Q cap_cmim w=3.6e-6 l=3.6e-6
xqt_qp1 T_QP VBN TE_QP1 VEE npn13G2 Nx=6
xqt_qp2 T_QP VBN TE_QP2 VEE npn13G2 Nx=6
xrt_qp1 TE_QP1 VEE VEE rppd w=3e-6 l=0.9e-6 b=0
xrt_qp2 TE_QP2 VEE VEE rppd w=3e-6 l=0.9e-6 b=0
xri_qp E_QP T_QP VEE rppd w=6e-6 l=0.66e-6 b=0
xrc_qp VCC C_QP VEE rppd w=20e-6 l=0.5e-6 b=0
xcc_qp C_QP VEE cap_cmim w=25.8e-6 l=25.8e-6

* I- half
xq_in1 C_IN B_IN E_IN VEE npn13G2 Nx=1
xq_in2 C_IN B_IN E_IN VEE npn13G2 Nx=1
xq_in3 C_IN B_IN E_IN VEE npn13G2 Nx=1
xq_in4 C_IN B_IN E_IN VEE npn13G2 Nx=1
xq_in5 C_IN B_IN E_IN VEE npn13G2 Nx=1
xq_in6 C_IN B_IN E_IN VEE npn13G2 Nx=1
xce_in E_IN CM_I cap_cmim w=3.6e-6 l=3.6e-6
xqt_in1 T_IN VBN TE_IN1 VEE npn13G2 Nx=6
xqt_in2 T_IN VBN TE_IN2 VEE npn13G2 Nx=6
xrt_in1 TE_IN1 VEE VEE rppd w=3e-6 l=0.9e-6 b=0
xrt_in2 TE_IN2 VEE VEE rppd w=3e-6 l=0.9e-6 b=0
xri_in E_IN T_IN VEE rppd w=6e-6 l=0.66e-6 b=0
xrc_in VCC C_IN VEE rppd w=20e-6 l=0.5e-6 b=0
xcc_in C_IN VEE cap_cmim w=25.8e-6 l=25.8e-6

* Q- half
xq_qn1 C_QN B_QN E_QN VEE npn13G2 Nx=1
xq_qn2 C_QN B_QN E_QN VEE npn13G2 Nx=1
xq_qn3 C_QN B_QN E_QN VEE npn13G2 Nx=1
xq_qn4 C_QN B_QN E_QN VEE npn13G2 Nx=1
xq_qn5 C_QN B_QN E_QN VEE npn13G2 Nx=1
xq_qn6 C_QN B_QN E_QN VEE npn13G2 Nx=1
xce_qn E_QN CM_Q cap_cmim w=3.6e-6 l=3.6e-6
xqt_qn1 T_QN VBN TE_QN1 VEE npn13G2 Nx=6
xqt_qn2 T_QN VBN TE_QN2 VEE npn13G2 Nx=6
xrt_qn1 TE_QN1 VEE VEE rppd w=3e-6 l=0.9e-6 b=0
xrt_qn2 TE_QN2 VEE VEE rppd w=3e-6 l=0.9e-6 b=0
xri_qn E_QN T_QN VEE rppd w=6e-6 l=0.66e-6 b=0
xrc_qn VCC C_QN VEE rppd w=20e-6 l=0.5e-6 b=0
xcc_qn C_QN VEE cap_cmim w=25.8e-6 l=25.8e-6

* sense ring, emitter to the base of the phase that leads it
* Each element is a varactor between two couplings, so the ring is tuning capacitance.
xring_qp E_QP B_IP VTUNE VGV VEE snapquad_var
xring_in E_IN B_QP VTUNE VGV VEE snapquad_var
xring_qn E_QN B_IN VTUNE VGV VEE snapquad_var
xring_ip E_IP B_QN VTUNE VGV VEE snapquad_var

* pair-common and standing-mode loads
* 240 ohm in each pair's leg, 50 ohm shared
xrcm_i CM_I S VEE rppd w=2e-6 l=1.6e-6 b=0
xrcm_q CM_Q S VEE rppd w=2e-6 l=1.6e-6 b=0
xrsh S VEE VEE rppd w=4e-6 l=0.51e-6 b=0

* star-node bias, loads the even mode
xrp VBP P VEE rppd w=2e-6 l=1.28e-6 b=0

.ends snapquad_core

