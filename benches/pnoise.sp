snapquad pnoise bench
.include spice/snapquad.spice

.param vtune_set=1.1 en_level={vdd} kick=0.8m

* supply, 0.2 ohm source
vsupply vsup 0 {vdd}
rsupply vsup vcc 0.2

* reference current
iref vcc iref 0.5m
riref vcc iref 1meg

* enable through 1 kohm
ven en_src 0 {en_level}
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

* differential test current across the I tank, zero in DC and transient
itest b_ip b_in dc 0 ac 1

* quadrature kick, 0.8 mA for the amplitude run and 30 mA for the VTUNE search runs
ikick_ip 0 b_ip pwl(0 0 20p 0 21p {kick} 22p 0)
ikick_in b_in 0 pwl(0 0 20p 0 21p {kick} 22p 0)
ikick_qp 0 b_qp pwl(0 0 23p 0 24p {kick} 25p 0)
ikick_qn b_qn 0 pwl(0 0 23p 0 24p {kick} 25p 0)

.options method=gear reltol=1e-4

.control
* search VTUNE for an 80 GHz carrier
let f_aim = 80e9
.include benches/vtune_search.inc

* measure carrier and amplitude from a kicked run
alterparam vtune_set = $&vtune_found
alterparam kick = 0.8m
reset
tran 0.2p 1.5n 0 0.2p
let tank = v(b_ip) - v(b_in)
meas tran tank_first when tank=0 rise=80
meas tran tank_last when tank=0 rise=100
let f0_hz = 20 / (tank_last - tank_first)
meas tran tank_pp pp tank from=1.1n to=1.5n
let amp_tank = tank_pp / 2
print f0_hz amp_tank
let f_noise_lo = f0_hz - 1e9
let f_noise_hi = f0_hz + 1e9

* noise current at the tank with the core running, at the carrier
* KLU has no noise analysis in ngspice 45, so this one runs on Sparse. Reload first, because
* from the last point of the oscillating run Sparse finds no operating point at slow.
reset
option sparse
noise v(b_ip, b_in) itest lin 3 $&f_noise_lo $&f_noise_hi
rusage time
setplot noise1
let inoise_tank = inoise_spectrum[1] * inoise_spectrum[1]
print inoise_tank

* find the loaded tank with the core idle
* Sweep 60 to 140 GHz, because the idle tank resonates 12 to 18 GHz above the running carrier
* with a Q near 3.4, and its half-power points fall between 78 and 117 GHz at every corner.
alterparam en_level = 0
reset
ac lin 401 60G 140G
rusage time
let zmag = abs(v(b_ip) - v(b_in))
let rp_tank = vecmax(zmag)
let zslope = deriv(zmag)
meas ac f_tank when zslope=0 fall=1
meas ac f_lower when zmag=rp_tank/sqrt(2) rise=1
meas ac f_upper when zmag=rp_tank/sqrt(2) fall=last
let q_tank = f_tank / (f_upper - f_lower)
print rp_tank q_tank
.endc
