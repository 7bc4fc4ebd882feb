* snapquad top level

* This is a netlist fragment, not a subcircuit: benches drive its pins (vcc, iref, en, vtune),
* load its outputs (out_ip, out_qp, out_in, out_qn, out_hp, out_hn) and probe or disturb the
* tank nodes by name. VEE is node 0.

.include snapquad_core.spice
.include snapquad_bias.spice
.include snapquad_var.spice
.include snapquad_efbuf.spice
.include snapquad_hbuf.spice
.include passives.spice

* bias
xbias iref en vbn vbp vbe vbh vcas vgv vcc 0 snapquad_bias

* oscillator core and its coils, tapped at the star node
xcore b_ip b_qp b_in b_qn p cm_i cm_q vbn vbp vtune vgv vcc 0 snapquad_core
xcoils b_ip b_in b_qp b_qn p 0 snapquad_coils

* 80 GHz outputs
* The four buffer tails take VBN through one 50 ohm branch. Their bases together hold it at
* 80 GHz, so the ripple that mismatched core tails leave on VBN does not reach the outputs.
xr_vbn_ef vbn vbn_ef 0 rppd w=4e-6 l=0.5e-6 b=0
xbuf_ip b_ip out_ip vbn_ef vbe vcc 0 snapquad_efbuf
xbuf_qp b_qp out_qp vbn_ef vbe vcc 0 snapquad_efbuf
xbuf_in b_in out_in vbn_ef vbe vcc 0 snapquad_efbuf
xbuf_qn b_qn out_qn vbn_ef vbe vcc 0 snapquad_efbuf

* 160 GHz output
xmatch_i cm_i hin_p 0 snapquad_match_coil
xmatch_q cm_q hin_n 0 snapquad_match_coil
xhbuf hin_p hin_n hc_p hc_n vbn vbh vcas vcc 0 snapquad_hbuf
xxfmr hc_p hc_n vcc out_hp out_hn 0 snapquad_xfmr

* estimated wire loads, pre-layout
* The drawn core's nets carry their extracted capacitance (make pex-merged), so only the nets
* outside the core keep an estimate here.
xw_hcp hc_p 0 cparasitic c=4f
xw_hcn hc_n 0 cparasitic c=4f
* Output nets reach the pads over about 100 um.
xw_oip out_ip 0 cparasitic c=8f
xw_oqp out_qp 0 cparasitic c=8f
xw_oin out_in 0 cparasitic c=8f
xw_oqn out_qn 0 cparasitic c=8f
xw_ohp out_hp 0 cparasitic c=8f
xw_ohn out_hn 0 cparasitic c=8f
* VBN spans the macro to reach every tail.
xw_vbn vbn 0 cparasitic c=20f
