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

RESULTS_PLACEHOLDER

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
