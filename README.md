# snapquad

snapquad is a hard macro on IHP SG13G2: one quadruple-push Colpitts LO core that gives four
quadrature phases at 80 GHz and a differential 160 GHz second harmonic from one 2.5 V supply,
for the receiver of a millimetre-wave medical imaging array. Its headline figure is the
untrimmed quadrature phase error under mismatch.

Four npn13G2 Colpitts halves form two differential pairs (I and Q). Each pair's two tank coils
are the halves of one centre-tapped spiral, and both taps meet at the star node P, so only the
quadrature mode can grow and the two halves of a pair stay in antiphase. A one-way sense ring
from each emitter to the base of the phase that leads it picks the rotation sense. Each ring
element is a MOS varactor (two groups of sg13_lv pmos cells in anti-series between two cap_cmim
couplings), so the ring is also the tank's tuning capacitance. The second harmonics of the two
pairs are in antiphase at the pairs' common nodes, where a cascode buffer behind a resonant
input match takes the 160 GHz output. The topology follows "165-GHz Transceiver in SiGe
Technology" (IEEE Journal of Solid-State Circuits, May 2008), Section III-A, with the varactor
ring added for tuning.

```
 IREF, EN --> [bias] --VBN, VBP, VBE, VBH, VCAS, VGV--> every block
 2 centre-tapped coils (lumped, 50 pH a half, Q 12): B_IP/B_IN and B_QP/B_QN, taps on P
              +---------------------- [core] (drawn) ------------------------+
              | 4 x 6 HBTs, C_E, R_CM, R_SH, tails                            |
 VTUNE, VGV ->| sense ring: [var] x4, emitter to the leading base              |
              +--B_IP--B_QP--B_IN--B_QN----------------CM_I---CM_Q-----------+
                  |     |     |     |                    |      |
               [efbuf] x4, capacitive tap of the tank   match coils, [hbuf] cascode pair
                  |     |     |     |                       |
          OUT_IP OUT_QP OUT_IN OUT_QN         output transformer (lumped)
                                                     OUT_HP, OUT_HN (100 ohm)
```

## Results

The figures below are from the run of `.ci/run` in a clean clone of commit 56917b5, except the
phase-noise row (below). Every row runs the whole circuit with the core on its extraction
(`make pex-merged`, below) and the other blocks on their schematics; the model rows compare the
SystemVerilog model with those transistor runs. Mismatch rows cover ten fixed seeds at each
corner and thirty at typical. Open rows stand in `signoff/pending`, and `doc/datasheet.rst` has
the full tables and curves of that run.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Frequency of the quad run (VTUNE found by the bench) | 79 to 81 GHz | 75.45 GHz (0.5 V) | 73.92 GHz (0.5 V) | 77.12 GHz (0.5 V) |
| Phase error, nominal devices | at most 3 deg | 0.058 | 0.069 | 0.070 |
| Phase error, ten seeds | at most 3 deg | 0.43 to 2.20 | 0.44 to 2.19 | 0.41 to 2.16 |
| Phase error, thirty seeds at typical | at most 3 deg | 0.21 to 2.67 | | |
| Amplitude spread, ten seeds | at most 0.6 dB | 0.03 to 0.49 | 0.06 to 0.48 | 0.04 to 0.47 |
| Amplitude spread, thirty seeds at typical | at most 0.6 dB | 0.03 to 0.62 (open) | | |
| 160 GHz output, ten seeds | at least -14 dBm | -9.0 to -7.8 | -14.3 to -12.7 (open) | -6.6 to -5.5 |
| Start-up (t_settle), ten seeds at slow | at most 2 ns | | 1.37 to 1.55 | |
| Peak collector-emitter voltage, ten seeds | at most 1.5 V | 1.394 | 1.334 | 1.489 |
| Peak base-collector forward voltage, ten seeds | at most 0.4 V | 0.333 | 0.370 | 0.306 |
| Turn-off (off_settle) | at most 0.5 ns | 0.68 (open) | 0.68 (open) | 0.68 (open) |
| Supply power, nominal devices | at most 220 mW at typical | 166.7 mW | 153.6 mW | 179.8 mW |
| Second harmonic at the outputs | at most -20 dBc | -24.7 | -28.1 | -22.0 |
| Bias settling after EN, nominal devices | at most 0.3 ns | 0.239 | 0.252 | 0.267 |
| Stability factor, both buffers | at least 1 | 1.060 | 1.063 | 1.057 |
| Phase noise at 10 MHz, Leeson estimate (stretch) | at most -95 dBc/Hz | -99.7 | -99.1 | -99.3 |
| Base capacitance spread, extracted core alone | at most 0.2 fF | 0.041 | 0.043 | 0.038 |

| Tune bench | 0 C | 85 C |
|---|---|---|
| Typical | 70.1 to 75.4 GHz | 69.3 to 74.8 GHz |
| Slow | 68.6 to 73.8 GHz | no value: the oscillation decays at VTUNE 1.4 V |
| Fast | 71.8 to 77.2 GHz | 71.1 to 76.8 GHz |

On the extracted core the band lies about 6 GHz under its place on the schematic and is
narrower (design notes, "Band on the extracted core"): the quad bench's VTUNE search ends at
0.5 V at every corner, the tune bench reaches at most 77.2 GHz against the 81 GHz that
tune_high needs, and at slow and 85 C the oscillation decays at VTUNE 1.4 V, so no tune row is
judged. The model's frequency agrees with the transistors within 0.11% at five tuning voltages,
and its tuning curve spans 69.8 to 75.2 GHz at typical. The skew bench reads 1.78 degrees of
I/Q error at the searched VTUNE (0.5 V) and 1.25 at 1.7 V (limit 2.8). Open rows: the band
(quad_band, the tune rows, model_tune_high), the amplitude spread over the thirty typical draws
(amp_spread_30, 0.622 dB on sample 14), the 160 GHz output at slow (-14.25 dBm on sample 6), and
by far more with slow transistors at 85 C, which the corners do not run, and the turn-off time
(0.68 ns everywhere). The peak collector-emitter voltage at fast, 1.489 V, is met by 11 mV.
`make draws` reads at most 2.93 degrees and 0.557 dB over the twenty draws of seeds 7 and 8. Over
the thirty typical draws the amplitude spread has a mean of 0.22 dB, and by the mismatch budget in
the design notes ("Phase error and spread on other mismatch draws") about one draw in 85 misses
the phase limit, mostly through the core HBTs' base-collector capacitance. The phase-noise row
is a Leeson estimate from `.noise` and the idle tank's Q, not a periodic noise analysis. In the
CI run of 56917b5 its bench found no operating point for the noise analysis at slow, so the row
comes from `signoff sim signoff/snapquad.toml pnoise` at each corner with the bench as it stands,
which reloads the circuit before that analysis. The same table with the core on its schematic is in
this file at commit 5fe9c8b (CI run of commit f93f86a).

## Pins

| Pin | Direction | Range | Testbench connection |
|---|---|---|---|
| VCC, VEE | supply | 2.375 to 2.625 V, 0 V | source with 0.2 ohm |
| IREF | input | 0.5 mA into the pin, also with EN low | current source from VCC, 1 Mohm in parallel |
| EN | input | 0 V off, VCC on | 1 kohm source, 20 ps edges |
| VTUNE | input | 0.5 to 1.7 V | 1 kohm source |
| OUT_IP, OUT_QP, OUT_IN, OUT_QN | output | 80 GHz, AC-coupled on chip | 50 ohm to VEE each |
| OUT_HP, OUT_HN | output | 160 GHz, differential | 100 ohm between them |

Q+ lags I+ by 90 degrees, I- by 180 and Q- by 270.

## Use

You need the sign-off command `signoff`, ngspice 45, Python 3 with NumPy and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

```
make typ      # whole circuit at typical: frequency, the four phases and amplitudes, 160 GHz power
make test     # extractor tests, then signoff run on every configuration, then signoff/pending
```

`make corners` runs the whole circuit at every corner and `make mc SEED=7` adds ten mismatch
samples from one seed. `make draws` runs the typical corner on the ten samples of seeds 7 and 8,
beside the thirty that the signoff rows draw. `make tune`, `make skew`, `make stab` and `make tank` run one bench at
typical; `tank` prints each block's share of the tank capacitance and conductance at both ends
of VTUNE. `make crossings` runs the crossed corners (slow devices with fast passives and the
reverse, fast and hot at the low supply, slow and cold at the high supply), which CI does not
run; its table is in `build/signoff/snapquad_crossings/spec/table.md`.

The quad bench finds VTUNE for 80 GHz itself, as a PLL would: two short runs with EN held high
and a secant step, before the recorded run (its `vtune_v`). The tank coils' coupling comes from
`spice/coils.py`, a partial-inductance calculation over the planned spiral, which writes
`spice/coils.spice`.

`.ci/run` is the project's CI. It checks that signoff, ngspice, Icarus Verilog, Verilator, make
and Python 3 are installed, installs pytest 8.3.4 and NumPy 2.4.6 into `build/pydeps`, runs
`make test` and prints each bench's CPU time, the VTUNE search runs included. The benches run on
ngspice's KLU solver, and the phase-noise bench switches to Sparse for its noise analysis, which
KLU lacks. The run of commit 56917b5 in a clean clone took 17 minutes on 8 cores, with 110 CPU
minutes of benches: 53 quad runs (83.8 CPU minutes, the longest 2.2), tune 12.8 (the longest
2.6), the model bench 5.0, phase noise 4.5 and the three skew benches 3.5.

## Drawn core

`layout/snapquad_core.py` draws the core on the kit's cells: the fixed npn13G2 of
`sg13g2_pr.gds` (a tail output of Nx=6 is six kit units) and the kit's rppd and cap_cmim
PCells. `layout/snapquad_var.py` draws one sense-ring element, the cell snapquad_var, which the
core reads from `build/snapquad_var.gds` and places once in each half. `layout/kit.py` holds the
layer table and the drawing helpers. The picture is `doc/snapquad_core_layout.png`.

The four halves are one drawing turned by 90 degrees about the star node P, never mirrored,
because the sense ring has a handedness. Each half holds its six core HBTs as two columns of
three with the bases facing the centre line, its ring element in the inner corner of the
quadrant with both couplings' top plates on the tank nodes, and its tail arm, whose mirror
units alternate with those of the other half of its pair so that both share one centroid. CM_I
and CM_Q cross at the centre on the same layers. The extracted base nets are 8.78 fF each and
agree to the last digit.

```
make layout   # build/snapquad_var.gds and build/snapquad_core.gds
make drc      # the kit's DRC decks, through signoff
make lvs      # against spice/snapquad_core.spice and spice/snapquad_var.spice
make pex      # build/extracted/snapquad_core.spice, capacitance only
make pex-merged  # the netlist that the whole circuit runs on (below)
```

`signoff/snapquad_core.toml` signs off the drawn core and its ring element: DRC, LVS,
extraction, the three corners, the planted layout fault, and one row from `benches/core.sp`,
which biases the core and reads the admittance at each base at 80 GHz. The base capacitance of
the four halves must agree within 0.2 fF, because 1 fF at one base moves its pair by about
2.6 degrees.

| Port | Layer | Place |
|---|---|---|
| B_IP, B_QP, B_IN, B_QN | TopMetal2 | pad over each cluster |
| P | TopMetal2 | centre |
| CM_I, CM_Q | Metal3, Metal4 | centre crossing |
| VBN, VTUNE, VGV | Metal1, Metal3 | east edge, under the supply rings |
| VBP | TopMetal1 | south edge |
| VEE | Metal4 and Metal5 | inner ring |
| VCC | TopMetal2 | outer ring |

The whole circuit in `signoff/snapquad.toml` runs on the drawn core. `make pex-merged` writes
`build/extracted/snapquad_core_merged.spice` from the extraction of `make pex` in two steps
(`layout/merge_fingers.py`). Magic writes each ten-finger pmos of the ring as ten single
fingers, on which one quad run takes about 41 CPU minutes; they are merged back to ng=10 in the
kit's pre-layout description, which the schematic uses. At the ring's 0.13 um gate the kit's
post-layout description keeps less inversion capacitance than the drawn channel holds (design
notes, "The ring's description on the extracted core"). The extraction also writes the six
parallel HBT units of each core half as one device, which would draw one mismatch error where
the six drawn units draw six; they are written back as the schematic's six instances (design
notes, "HBT units on the extracted core").

On the extracted core the layout adds about 18 fF at each base, which moves the band about
6 GHz down and narrows it, so the band rows miss (design notes, "Band on the extracted core").
The n-well junction of the ring element is in neither the MOS model nor the extraction. Both
stand in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | The five leaf blocks, the top-level netlist fragment, the lumped coils and transformer, `coils.py` |
| benches/ | ngspice testbenches, and `stress.py`, which writes the device-voltage vectors |
| analysis/ | `phases.py`, the zero-crossing extractor, and `leeson.py`, the phase-noise estimate |
| layout/ | The drawn core and its ring element, KLayout scripts |
| signoff/ | The configurations, the copy of the locked limits, and the open items |
| crossings/ | The crossed-corner configuration, outside CI |
| tests/ | Extractor tests, their generated cases, and the planted faults |
| model/ | The SystemVerilog model, its testbench, the fit and the model bench's script |
| doc/ | Datasheet and its generator, design review, design notes, the layout picture |

## Model

`model/snapquad.sv` is a timed real-number model of the LO: frequency against VTUNE as a
monotone cubic through seven fitted points, the four amplitudes and phase offsets, the 160 GHz
output and the start-up envelope after EN. `make model` runs the `model` bench at typical,
which makes twelve transistor runs of the whole circuit at VTUNE 0.5 to 1.7 V, fits the model
to seven of them with `model/fit.py`, and runs `model/tb_snapquad.sv` in Icarus Verilog and in
Verilator at the other five. The bench prints the model's worst frequency error against the
transistors (`f_err_pct`, row model_freq) and the model's tuning range (the project's rows
model_tune_low and model_tune_high). The fitted parameters are written to
`build/model/snapquad_params.svh`; the model does not run without them.

## Datasheet

`doc/datasheet.rst` is the macro's datasheet. Its tables and curves
(`doc/datasheet_tables.rst` and `doc/datasheet_*.png`) are generated by `make datasheet` from
the folder of one `signoff run` (by default `build/signoff/snapquad`, or `RUN=folder`), which
the generated file names. `make datasheet` installs matplotlib into `build/pydeps`.
