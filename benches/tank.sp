snapquad tank budget bench
* The blocks are wired as in the top netlist, with a 0 V sense source between each tank node and
* every block on it, so that each block's share of the tank admittance can be read apart.
* Quadrature currents drive the four tank nodes, which sets up the wanted mode.
.include spice/passives.spice

.param vtune_set=1.1

* supply, reference, enable, tuning
vsupply vsup 0 {vdd}
rsupply vsup vcc 0.2
iref vcc iref 0.5m
riref vcc iref 1meg
ven en_src 0 {vdd}
ren en_src en 1k
vtune_src vtune_in 0 {vtune_set}
rtune vtune_in vtune 1k

* blocks with their tank pins behind sense sources
xbias iref en vbn vbp vbe vbh vcas vgv vcc 0 snapquad_bias
xcore core_ip core_qp core_in core_qn p cm_i cm_q vbn vbp vtune vgv vcc 0 snapquad_core
xcoils coil_ip coil_in coil_qp coil_qn p 0 snapquad_coils
xr_vbn_ef vbn vbn_ef 0 rppd w=4e-6 l=0.5e-6 b=0
xbuf_ip buf_ip out_ip vbn_ef vbe vcc 0 snapquad_efbuf
xbuf_qp buf_qp out_qp vbn_ef vbe vcc 0 snapquad_efbuf
xbuf_in buf_in out_in vbn_ef vbe vcc 0 snapquad_efbuf
xbuf_qn buf_qn out_qn vbn_ef vbe vcc 0 snapquad_efbuf
xhbuf cm_i cm_q hc_p hc_n vbn vbh vcas vcc 0 snapquad_hbuf
xxfmr hc_p hc_n vcc out_hp out_hn 0 snapquad_xfmr
rl_ip out_ip 0 50
rl_qp out_qp 0 50
rl_in out_in 0 50
rl_qn out_qn 0 50
rl_h out_hp out_hn 100

* sense sources, I+ node
vs_core_ip b_ip core_ip 0
vs_coil_ip b_ip coil_ip 0
vs_buf_ip b_ip buf_ip 0
* other tank nodes
vs_core_qp b_qp core_qp 0
vs_coil_qp b_qp coil_qp 0
vs_buf_qp b_qp buf_qp 0
vs_core_in b_in core_in 0
vs_coil_in b_in coil_in 0
vs_buf_in b_in buf_in 0
vs_core_qn b_qn core_qn 0
vs_coil_qn b_qn coil_qn 0
vs_buf_qn b_qn buf_qn 0

* estimated wire loads, as in the top netlist
xw_bip b_ip 0 cparasitic c=3f
xw_bqp b_qp 0 cparasitic c=3f
xw_bin b_in 0 cparasitic c=3f
xw_bqn b_qn 0 cparasitic c=3f
xw_p p 0 cparasitic c=2f
xw_cmi cm_i 0 cparasitic c=3f
xw_cmq cm_q 0 cparasitic c=3f
xw_vbn vbn 0 cparasitic c=20f

* quadrature drive, I+ leads
idrive_ip 0 b_ip dc 0 ac 1m 0
idrive_qp 0 b_qp dc 0 ac 1m -90
idrive_in 0 b_in dc 0 ac 1m 180
idrive_qn 0 b_qn dc 0 ac 1m 90

.options method=gear reltol=1e-4

.control
foreach level 0.5 1.7
  alterparam vtune_set = $level
  reset
  ac lin 1 80e9 80e9
  let w = 2*pi*80e9
  let v = v(b_ip)
  let y_core = i(vs_core_ip)/v
  let y_coil = i(vs_coil_ip)/v
  let y_buf = i(vs_buf_ip)/v
  let y_wire = 2*pi*80e9*3e-15*j(1)
  let y_total = y_core + y_coil + y_buf + y_wire
  let level_tag = $level * 10
  let c_core = imag(y_core)/w*1e15
  let g_core = real(y_core)*1e3
  let c_buf = imag(y_buf)/w*1e15
  let g_buf = real(y_buf)*1e3
  let c_coil = imag(y_coil)/w*1e15
  let g_coil = real(y_coil)*1e3
  let c_total = imag(y_total)/w*1e15
  let g_total = real(y_total)*1e3
  echo "c_core_ff_v$&level_tag = $&c_core"
  echo "g_core_ms_v$&level_tag = $&g_core"
  echo "c_buf_ff_v$&level_tag = $&c_buf"
  echo "g_buf_ms_v$&level_tag = $&g_buf"
  echo "c_coil_ff_v$&level_tag = $&c_coil"
  echo "g_coil_ms_v$&level_tag = $&g_coil"
  echo "c_total_ff_v$&level_tag = $&c_total"
  echo "g_total_ms_v$&level_tag = $&g_total"
  destroy all
end
.endc
.end
