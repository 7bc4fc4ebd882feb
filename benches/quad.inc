* snapquad whole-circuit run, shared by quad and skew
* VTUNE is found for 80 GHz by two short runs in the control block, as a PLL would set it.
* en_idle and kick serve only those runs: en_idle=1 holds EN high and a quadrature kick of about
* 0.4 V starts the tanks near full swing. The recorded run has neither.
.param vtune_set=1.1 en_idle=0 kick=0
* Noise current at each tank node, as a 0.5 ps sample-and-hold Gaussian: sigma = sqrt(S / (2 ts)).
* S = 5.0e-22 A2/Hz is inoise_tank, the pnoise bench's .noise figure at typical with the carrier at 80 GHz.
.param noise_step=0.5p noise_sigma=22.4u

* supply, 0.2 ohm source
vsupply vsup 0 {vdd}
rsupply vsup vcc 0.2

* reference current, also present with EN low
iref vcc iref 0.5m
riref vcc iref 1meg

* enable through 1 kohm, 20 ps edges, high from 0.1 ns to 3.0 ns
ven en_src 0 pulse({en_idle*vdd} {vdd} 0.1n 20p 20p 2.88n 10n)
ren en_src en 1k

* tuning voltage through the loop-filter resistance
vtune_src vtune_in 0 {vtune_set}
rtune vtune_in vtune 1k

* 50 ohm loads and the 100 ohm differential load
rl_ip out_ip 0 50
rl_qp out_qp 0 50
rl_in out_in 0 50
rl_qn out_qn 0 50
rl_h out_hp out_hn 100

* quadrature kick for the search runs, I first, Q a quarter period later
ikick_ip 0 b_ip pwl(0 0 20p 0 21p {kick} 22p 0)
ikick_in b_in 0 pwl(0 0 20p 0 21p {kick} 22p 0)
ikick_qp 0 b_qp pwl(0 0 23p 0 24p {kick} 25p 0)
ikick_qn b_qn 0 pwl(0 0 23p 0 24p {kick} 25p 0)

* seeded tank noise, so that growth starts from noise alone
inoise_ip 0 b_ip dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_qp 0 b_qp dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_in 0 b_in dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_qn 0 b_qn dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

.options method=gear reltol=1e-4
.save v(vsup) i(vsupply) v(vcc) v(en) v(vbn) v(vtune)
.save v(out_ip) v(out_qp) v(out_in) v(out_qn) v(out_hp) v(out_hn)
.save v(b_ip) v(b_qp) v(b_in) v(b_qn)
.include benches/stress_save.inc
.tran 0.2p 3.7n 0 0.2p

