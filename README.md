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

The figures below are from the run of `.ci/run` in a clean clone of commit f93f86a. Every figure
is from the schematic netlists except the core row, which is from the extracted core, and the
model rows, which compare the SystemVerilog model with the transistors. Mismatch rows cover ten
fixed seeds at each corner. Open rows stand in `signoff/pending`, and `doc/datasheet.rst` has the
full tables and curves of the same run.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Frequency of the quad run (VTUNE found by the bench) | 79 to 81 GHz | 80.16 GHz (1.27 V) | 79.80 GHz (1.19 V) | 80.00 GHz (1.38 V) |
| Phase error, nominal devices | at most 3 deg | 0.050 | 0.068 | 0.053 |
| Phase error, ten seeds | at most 3 deg | 0.53 to 2.50 | 0.34 to 2.66 | 0.68 to 2.38 |
| Amplitude spread, ten seeds | at most 0.6 dB | 0.14 to 0.43 | 0.16 to 0.46 | 0.08 to 0.43 |
| 160 GHz output, ten seeds | at least -14 dBm | -9.7 to -7.8 | -14.5 to -11.8 | -7.0 to -5.4 |
| Start-up (t_settle), ten seeds at slow | at most 2 ns | | 1.16 to 1.64 | |
| Peak collector-emitter voltage, ten seeds | at most 1.5 V | 1.400 | 1.321 | 1.496 |
| Peak base-collector forward voltage, ten seeds | at most 0.4 V | 0.333 | 0.370 | 0.306 |
| Turn-off (off_settle) | at most 0.5 ns | 0.68 | 0.68 | 0.68 |
| Supply power, nominal devices | at most 220 mW at typical | 177.2 mW | 163.5 mW | 191.7 mW |
| Second harmonic at the outputs | at most -20 dBc | -26.1 | -28.5 | -23.8 |
| Bias settling after EN | at most 0.3 ns | 0.234 | 0.249 | 0.260 |
| Stability factor, both buffers | at least 1 | 1.060 | 1.063 | 1.057 |
| Phase noise at 10 MHz, Leeson estimate (stretch) | at most -95 dBc/Hz | -99.1 | -99.1 | -98.9 |
| Base capacitance spread, extracted core | at most 0.2 fF | 0.038 | 0.043 | 0.038 |

| Tune bench | 0 C | 85 C |
|---|---|---|
| Typical | 76.2 to 84.2 GHz | 75.5 to 83.7 GHz |
| Slow | 74.4 to 82.1 GHz | 73.6 to 81.4 GHz |
| Fast | 78.3 to 86.4 GHz | 77.6 to 86.2 GHz |

The tuning slope keeps its sign at every point, and the peak collector-emitter voltage over the
tuning points is 1.467 V at fast and 0 C. The skew bench reads 1.52 degrees of I/Q error at the
searched VTUNE, 1.90 at 0.5 V and 1.21 at 1.7 V (limit 2.8). The model's frequency agrees with
the transistors within 0.17% at five tuning voltages, and its tuning curve spans 75.9 to
84.0 GHz at typical. Two rows miss: the 160 GHz output on slow sample 9 (-14.46 dBm) and the
turn-off time (0.68 ns everywhere). Slow sample 9 also has the smallest 80 GHz outputs of its
corner (23.8 mV against 25.6 to 27.1 mV) while its VBN and supply current lie inside the spread
of the other samples. The peak collector-emitter voltage at fast over the quad runs, 1.496 V,
is met by 4 mV only. The phase-noise row is a Leeson estimate from `.noise` and the idle tank's
Q, not a periodic noise analysis.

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
samples from one seed. `make tune`, `make skew`, `make stab` and `make tank` run one bench at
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
KLU lacks. The run of commit f93f86a in a clean clone took 26.5 minutes on 8 cores, with
167 CPU minutes of benches. Its longest quad run took 4.0 CPU minutes, its longest tune run 6.3
and the model bench 10.7.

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
make pex-merged  # the same with the ring's fingers merged to ng=10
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

The whole circuit in `signoff/snapquad.toml` still runs on the schematic of the core. Magic
extracts each multi-finger pmos of the ring as single fingers, and one quad run on that netlist
takes about 41 CPU minutes. `make pex-merged` writes `build/extracted/snapquad_core_merged.spice`,
the same netlist with the ring's fingers merged back to ng=10, on which a quad run takes about
3.3 CPU minutes. On it the drawn core adds about 9 fF at each base over the schematic's wire
estimate, and the ring keeps only 5.5 of its 18 fF tuning swing, through the terms of the
kit's RF model that follow pre_layout=0 at ten fingers. The band rows then miss
(design notes, "Whole circuit on the extracted core"). Which model setting describes the drawn
ring is not settled. The n-well junction of the ring element is in neither the MOS model nor
the extraction. Both stand in `signoff/pending`.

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
