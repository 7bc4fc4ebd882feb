snapquad core bench
* The core alone, biased by its own bias block, small-signal at 80 GHz. Each of four copies
* drives one base and holds the other three at AC ground, so each figure is the admittance that
* the core presents at that base. The DC blocks are 1 nF, not larger, because a farad-sized one
* swamps the matrix and leaves a 0.6% error that moves with the netlist's order; the admittance
* is taken against the base voltage itself, so the block's own impedance drops out.
.include spice/snapquad_bias.spice
.include spice/snapquad_core.spice
.include spice/snapquad_var.spice

* one biased core, its bases fed from the star node through ideal chokes and DC blocks, VTUNE at
* mid-range through the loop-filter resistance
.subckt core_rig drive_ip drive_qp drive_in drive_qn
vsupply vsup 0 {vdd}
rsupply vsup vcc 0.2
iref vcc iref 0.5m
riref vcc iref 1meg
ren vcc en 1k
vtune_src vtune_in 0 1.1
rtune vtune_in vtune 1k
xbias iref en vbn vbp vbe vbh vcas vgv vcc 0 snapquad_bias
xcore b_ip b_qp b_in b_qn p cm_i cm_q vbn vbp vtune vgv vcc 0 snapquad_core
lchoke_ip b_ip p 1
lchoke_qp b_qp p 1
lchoke_in b_in p 1
lchoke_qn b_qn p 1
cblock_ip b_ip drive_ip 1n
cblock_qp b_qp drive_qp 1n
cblock_in b_in drive_in 1n
cblock_qn b_qn drive_qn 1n
.ends core_rig

* one copy for each base
xrig_ip drive_ip 0 0 0 core_rig
xrig_qp 0 drive_qp 0 0 core_rig
xrig_in 0 0 drive_in 0 core_rig
xrig_qn 0 0 0 drive_qn core_rig
vdrive_ip drive_ip 0 dc 0 ac 1
vdrive_qp drive_qp 0 dc 0 ac 1
vdrive_in drive_in 0 dc 0 ac 1
vdrive_qn drive_qn 0 dc 0 ac 1

.control
set f_test = 80e9
ac lin 1 $f_test $f_test
echo "core: admittance at each base, f = $f_test Hz"
let omega = 2 * pi * real(frequency)
let c_ip = imag(-i(vdrive_ip) / v(xrig_ip.b_ip)) / omega * 1e15
let c_qp = imag(-i(vdrive_qp) / v(xrig_qp.b_qp)) / omega * 1e15
let c_in = imag(-i(vdrive_in) / v(xrig_in.b_in)) / omega * 1e15
let c_qn = imag(-i(vdrive_qn) / v(xrig_qn.b_qn)) / omega * 1e15
let g_ip = real(-i(vdrive_ip) / v(xrig_ip.b_ip)) * 1e3
let g_qp = real(-i(vdrive_qp) / v(xrig_qp.b_qp)) * 1e3
let g_in = real(-i(vdrive_in) / v(xrig_in.b_in)) * 1e3
let g_qn = real(-i(vdrive_qn) / v(xrig_qn.b_qn)) * 1e3

* spread as the largest less the least, from max(a, b) = (a + b + |a - b|) / 2
let c_hi = (c_ip + c_qp + abs(c_ip - c_qp)) / 2
let c_hi = (c_hi + c_in + abs(c_hi - c_in)) / 2
let c_hi = (c_hi + c_qn + abs(c_hi - c_qn)) / 2
let c_lo = (c_ip + c_qp - abs(c_ip - c_qp)) / 2
let c_lo = (c_lo + c_in - abs(c_lo - c_in)) / 2
let c_lo = (c_lo + c_qn - abs(c_lo - c_qn)) / 2
let g_hi = (g_ip + g_qp + abs(g_ip - g_qp)) / 2
let g_hi = (g_hi + g_in + abs(g_hi - g_in)) / 2
let g_hi = (g_hi + g_qn + abs(g_hi - g_qn)) / 2
let g_lo = (g_ip + g_qp - abs(g_ip - g_qp)) / 2
let g_lo = (g_lo + g_in - abs(g_lo - g_in)) / 2
let g_lo = (g_lo + g_qn - abs(g_lo - g_qn)) / 2
let c_spread = c_hi - c_lo
let g_spread = g_hi - g_lo
let c_mean = (c_ip + c_qp + c_in + c_qn) / 4

echo "c_base_ip_ff = $&c_ip"
echo "c_base_qp_ff = $&c_qp"
echo "c_base_in_ff = $&c_in"
echo "c_base_qn_ff = $&c_qn"
echo "g_base_ip_ms = $&g_ip"
echo "g_base_qp_ms = $&g_qp"
echo "g_base_in_ms = $&g_in"
echo "g_base_qn_ms = $&g_qn"
echo "c_base_mean_ff = $&c_mean"
echo "c_base_spread_ff = $&c_spread"
echo "g_base_spread_ms = $&g_spread"
.endc
.end
