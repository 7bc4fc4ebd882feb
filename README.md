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

The table is signoff's `spec/table.md`, copied from the run of `signoff run signoff/snapquad.toml`
(schematic netlists, the three corners, ten fixed mismatch seeds where a row asks for them) made by
`.ci/run` in a clean clone of commit 9643530, whose netlists and benches this commit keeps. Every figure is from the schematic; none is from an
extracted layout or the model yet. Rows that are missed stand in `signoff/pending`, with which
`signoff run` ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`. The phase-noise row is a
Leeson estimate from `.noise` and the tank's Q, not a periodic noise analysis.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit in quadrature at typical, nominal devices | at most 3 | 0.007103 | deg | tt | 0.007103 | 0.007103 | met on the schematic |
| Whole circuit in quadrature at every corner, nominal devices | at most 3 | 0.010422 | deg | fast | 0.004299 | 0.010422 | met on the schematic |
| Least Edwards-Sinsky stability factor of the 80 GHz and 160 GHz buffers, 1 to 400 GHz | at least 1 | 1.0373 |  | fast | 1.0373 | 1.0379 | met on the schematic |
| Tuning range, low end (VTUNE over its range) | at most 79 | 81.862 | GHz | fast temp=0 | 73.437 | 81.862 | missed on the schematic |
| Tuning range, high end (VTUNE over its range) | at least 81 | 75.749 | GHz | slow temp=85 | 75.749 | 85.66 | missed on the schematic |
| Quadrature phase error at the four outputs, untrimmed, worst over mismatch seeds | at most 3 | 7.0644 | deg | slow sample 10 | 1.0386 | 7.0644 | missed on the schematic |
| Amplitude spread among the four outputs, worst over mismatch seeds | at most 0.6 | 0.67529 | dB | tt sample 10 | 0.12276 | 0.67529 | missed on the schematic |
| Differential 160 GHz output power into 100 ohm, worst over mismatch seeds | at least -14 | -25.81 | dBm | slow sample 7 | -25.81 | -17.551 | missed on the schematic |
| From the enable edge until the phase error stays within 5 deg; every seed in quadrature | at most 2 | 3.2807 | ns | slow sample 7 | 0.62506 | 3.2807 | missed on the schematic |
| Peak collector-emitter voltage of any HBT | at most 1.5 | 1.4821 | V | fast sample 2 | 1.446 | 1.4821 | met on the schematic |
| Supply power | at most 220 | 180.96 | mW | tt sample 8 | 172.35 | 180.96 | met on the schematic |
| SystemVerilog model frequency against the transistors, worst of five tuning voltages | at most 0.5 |  | % |  |  |  | not measured |
| Phase noise at 10 MHz offset, Leeson estimate from .noise and tank Q | at most -95 | -104.15 | dBc/Hz | tt | -112.25 | -104.15 | met on the schematic (stretch) |
| Frequency of the quad run at its corner's VTUNE, nominal devices | at least 79, at most 81 | 77.584 | GHz | slow | 77.584 | 81.341 | missed on the schematic |
| Peak collector-emitter voltage of any HBT over the whole run, EN low and both edges included | at most 1.5 | 1.4821 | V | fast sample 2 | 1.3062 | 1.4821 | met on the schematic |
| Peak base-collector forward voltage of any HBT | at most 0.4 | 0.45547 | V | slow sample 1 | 0.34637 | 0.45547 | missed on the schematic |
| Peak base-emitter reverse voltage of any HBT | at most 1 | -0.22377 | V | fast sample 1 | -0.43413 | -0.22377 | met on the schematic |
| Peak gate voltage of any sg13_lv device to its other terminals | at most 1.32 | 1.2544 | V | fast sample 1 | 0.52657 | 1.2544 | met on the schematic |
| Peak gate voltage of any sg13_hv device to its other terminals | at most 3.6 | 3.0185 | V | fast sample 2 | 2.7528 | 3.0185 | met on the schematic |
| Largest second harmonic at the four 80 GHz outputs | at most -20 | -26.288 | dBc | tt | -28.113 | -26.288 | met on the schematic |
| EN edge to VBN within 5% of its final value | at most 0.3 | 0.24575 | ns | slow sample 1 | 0.2359 | 0.24575 | met on the schematic |
| I/Q error with 2 fF of cap_cmim added at B_IP and B_IN, nominal devices | at most 2.8 | 2.665 | deg | tt | 2.665 | 2.665 | met on the schematic |
| Sign changes of the tuning slope over the five VTUNE points | at most 0 | 0 |  | tt temp=0 | 0 | 0 | met on the schematic |
| Peak collector-emitter voltage of any HBT over the five VTUNE points | at most 1.5 | 1.3767 | V | fast temp=0 | 1.2041 | 1.3767 | met on the schematic |
| Peak gate voltage of any sg13_lv device over the five VTUNE points | at most 1.32 | 1.3026 | V | fast temp=0 | 1.1197 | 1.3026 | met on the schematic |
| Peak base-collector forward voltage of any HBT over the five VTUNE points | at most 0.4 | 0.43924 | V | fast temp=0 | 0.34099 | 0.43924 | missed on the schematic |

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
extracts each multi-finger pmos of the ring as single fingers, which adds about 12 fF at each
base, and one quad run on that netlist takes about 41 CPU minutes. The n-well junction of the
ring element is in neither the MOS model nor the extraction. Both stand in `signoff/pending`.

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
| doc/ | Design review, design notes, the layout picture |

The SystemVerilog model and the datasheet are not built yet. They are listed in
`signoff/pending`, and `make model` and `make datasheet` say so and fail.
