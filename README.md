# snapquad

snapquad is a hard macro on IHP SG13G2: one quadruple-push Colpitts LO core that gives four
quadrature phases at 80 GHz and a differential 160 GHz second harmonic from one 2.5 V supply,
for the receiver of a millimetre-wave medical imaging array. Its headline figure is the
untrimmed quadrature phase error under mismatch.

Four npn13G2 Colpitts halves form two differential pairs (I and Q). Their tank coils meet at
one star node, so only the quadrature mode can grow, and a one-way sense ring from each
emitter to the base of the phase that leads it picks the rotation sense. The second harmonics
of the two pairs are in antiphase at the pairs' common nodes, where a cascode buffer takes
the 160 GHz output. The topology follows "165-GHz Transceiver in SiGe Technology" (IEEE
Journal of Solid-State Circuits, May 2008), Section III-A, with MOS varactors added for
tuning.

```
 IREF, EN --> [bias] --VBN, VBP, VBE, VBH, VCAS, VGV--> every block
 VTUNE ------> [var] x4 on the tank nodes B_IP B_QP B_IN B_QN
 4 x 50 pH coils (lumped pi, Q 12): B_xx to the star node P
              +---------------------- [core] -------------------------------+
              | Q_IP Q_QP Q_IN Q_QN, C_E, R_CM, R_SH, sense ring C_X, tails |
              +--B_IP--B_QP--B_IN--B_QN----------------CM_I---CM_Q----------+
                  |     |     |     |                    |      |
               [efbuf] x4, capacitive tap of the tank   [hbuf] cascode pair
                  |     |     |     |                       |
          OUT_IP OUT_QP OUT_IN OUT_QN         output transformer (lumped pi)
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
samples from one seed. `make tune`, `make skew` and `make stab` run one bench at typical.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | The five leaf blocks, the top-level netlist fragment, the lumped coil and transformer |
| benches/ | ngspice testbenches, and `stress.py`, which writes the device-voltage vectors |
| analysis/ | `phases.py`, the zero-crossing extractor, and `leeson.py`, the phase-noise estimate |
| signoff/ | The configuration, the copy of the locked limits, and the open items |
| tests/ | Extractor tests, their generated cases, and the planted faults |
| doc/ | Design review, design notes and the datasheet |

The drawn core, the SystemVerilog model and the datasheet are not built yet. They are listed
in `signoff/pending`, and `make layout`, `make model` and their neighbours say so and fail.
