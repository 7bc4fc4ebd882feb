Design notes
============

Each entry is a design failure met while building snapquad, with its cause and its fix.
Runs named ``signoff sim ... --out build/w_*`` were made with the configuration in ``signoff/``.
Scratch runs used the same kit models and the block netlists of that moment, with ideal bias
sources standing in for the bias block. Runs named "tank" are the small-signal tank bench
(``benches/tank.sp``), which drives the four tank nodes with quadrature currents at 80 GHz and
reads each block's share of the admittance at the I+ node; a scratch copy of the cells under
``build/`` was used for each variant.

Sense ring too weak for the lock-stiffness budget
-------------------------------------------------

With the planned 5 fF sense ring, 2 fF of extra capacitance on the I pair moved the I/Q
phase by 32 degrees (scratch run, ideal bias, 40 fF emitter capacitors). The locking
stiffness grows with the ring's share of the tank capacitance, so 10 fF gave 9.3 degrees and
20 fF gave 3.5 degrees. The ring is now 25 fF with 20 fF emitter capacitors, and the skew
bench reads 2.41 degrees against its 2.8 degree budget (``signoff sim signoff/snapquad.toml
skew --corner tt``, six varactor cells).

Emitter capacitors cost swing and tank capacitance
--------------------------------------------------

With 40 fF emitter capacitors the tank swing was 0.27 V peak at 6 mA a side. The series
combination of the HBT's input capacitance and the emitter capacitor is part of the tank,
so 20 fF raised both the swing and the frequency. The tails were raised from 6 to 8 mA at the
same time to feed the 160 GHz buffer a larger second harmonic.

Tuning range short of the plan
------------------------------

The fixed tank capacitance is about 62 fF of the 79 fF that 50 pH needs at 80 GHz: the
sense ring alone is 25 fF, the efbuf tap 7.8 fF and the Colpitts series path about 16 fF.
The sg13_lv pmos varactor in the kit's RF mode has a capacitance ratio of only 1.7 and a Q
near 9, so a varactor that tunes 20 fF leaves no room for the rest of the tank. Three
attempts were recorded with the tune bench at typical:

#. Six varactor cells, 25 fF ring: 75.9 to 79.3 GHz at 0 C and 74.7 to 77.9 GHz at 85 C
   (``signoff sim signoff/snapquad.toml tune --corner tt``). The band does not reach 80 GHz
   at 27 C.
#. Four cells, 25 fF ring: 78.1 to 80.8 GHz at 27 C (``--at temp=27``).
#. Six cells, 20 fF ring: 78.6 to 82.4 GHz at 27 C, but the skew bench then reads
   3.58 degrees against 2.8.

The design keeps four cells and the 25 fF ring, which reaches 80 GHz at typical and holds
the lock-stiffness budget. The locked tuning rows stay open in ``signoff/pending``.

160 GHz output below the floor
------------------------------

The quad bench reads -19.9 dBm into 100 ohm at typical against -14 dBm. The second harmonic
at CM_I and CM_Q is about 40 mV peak, where the 160 GHz buffer needs about 100 mV. Raising
the pair resistors from 100 to 240 ohm added only 0.4 dB, because the buffer's 8 fF input
and the emitter capacitors set the node's impedance at 160 GHz. The row stays open.

160 GHz buffer stack did not fit at slow
----------------------------------------

With VBH at 1.4 V the hbuf tail sat at a collector-emitter voltage near 0.2 V and its
base-collector junction was 0.64 to 0.75 V forward. With its cascode bases at VCC - 0.35 V
the stack could not fit at slow for any VBH. The bias block now gives VBH = 1.78 V from a
Vbe multiplier of 2.31 and ties VCAS to VCC through 100 ohm.

Core collector-emitter voltage at the limit
-------------------------------------------

The first whole-circuit run read a peak collector-emitter voltage of 1.525 V at typical,
during start-up, and 1.41 V in steady oscillation. The core emitters sat at VCC - 1.15 V
while the larger 8 mA tails had raised the swing. The VBP load resistor was cut from 500 to
383 ohm, which lifts the emitters to about VCC - 1.08 V. The next run read 1.387 V, with the
base-collector peak at 0.325 V.

Off power read during the turn-off
----------------------------------

The first extractor took the off power from the last 0.2 ns of the run and read 137 mW. VBN
falls slowly after EN because the beta helper cannot sink, so the tails were still on. The off
power is now taken from the EN-low stretch at the start of the run, which begins at the
EN-low operating point, and reads 10.7 mW at typical.

Bias settling slower in the whole circuit
-----------------------------------------

The bias block settled VBN in 0.16 ns with its stand-in load, but 0.53 ns in the first
whole-circuit run at typical, where about 140 tail units hang on VBN and VBN overshoots by
3% before it settles. At slow, where the t_bias row is set, the signoff run reads 0.244 ns,
within the 0.3 ns budget. Typical and fast still take 0.5 to 0.6 ns, which start-up absorbs.

Varactor Q in the kit's quasi-static mode
-----------------------------------------

The sg13_lv pmos in its default mode reports a Q near 300 at 80 GHz, which its channel cannot
deliver. The varactor cells run with ``rfmode=1``, which adds the non-quasi-static channel
and the gate and well resistances, and read a Q near 9.

Phase error under mismatch
--------------------------

Over ten seeds the phase error reads 1.1 to 6.6 degrees at typical and up to 7.05 degrees at
slow (``signoff run signoff/snapquad.toml``), against 3 degrees. The error is mostly inside a
pair (Q- 7 degrees off Q+ at slow, sample 10), not between I and Q. One fF added to B_QN alone
moves Q- by 1.6 degrees, and neither the pair resistors (240 ohm to 4 kohm) nor the star-node
resistor (200 ohm to 5 kohm) changed that by more than 0.1 degree, because the 160 GHz
buffer's input capacitance sets the impedance of CM_I and CM_Q at 80 GHz. Turning the
mismatch on one block at a time in the worst typical seed (scratch runs of the signoff deck
with ``mm_ok=0`` on the other devices) gave 3.4 degrees from the core alone, of which 1.9
came from its HBTs, 0.5 from its tails and 0.3 from its resistors, 0.9 degrees from the four
output buffers, and nothing measurable from the bias, the varactors or the 160 GHz buffer.
Eight instances of Nx=1 a side in place of four made it worse, 2.4 to 8.6 degrees at typical
(``signoff sim ... quad --corner tt --samples 10``), and moved the band down to 75.8 GHz, so
the core keeps four. The row stays open.

Base-collector voltage at slow
------------------------------

At slow the 160 GHz buffer's tail and the bias block's sense transistor sat at 0.47 to 0.48 V
of base-collector forward voltage. The sense cascode's gate was raised from 0.8 to 0.9 VCC,
and VBH was moved from a fixed 1.78 V to VCC - 0.58 V, so that the 160 GHz pair and its tail
share the small window that the slow corner leaves. The nominal slow run now reads 0.397 V,
but mismatch samples reach 0.439 V, and so does the cold fast corner of the tune bench. The
rows stay open.

Core tails over 1.5 V at fast
-----------------------------

With the tails on the emitters, the core tails read 1.61 V peak at fast, since the emitters
follow VCC by design. A 30 ohm rppd between each emitter and its tail drops 0.24 V and hides
the tail's collector capacitance from the tank. The locked row now reads 1.48 V at fast.

Device-voltage vectors missed commented devices
-----------------------------------------------

``benches/stress.py`` dropped every device line whose comment followed a ``$``, because it
cut only ``;`` comments and read the comment's last word as the model. The efbuf and hbuf
transistors were therefore missing from the device-voltage rows of the first runs. The
generator now cuts both comment forms, as ngspice and signoff do, and
``tests/test_stress.py`` checks that every HBT and MOS line of every leaf gives a device.

Tune runs timed out on a busy machine
-------------------------------------

Two complete CI runs started side by side on one 8-core machine each took twice as long, and
every tune run passed signoff's 20 minute time-out, so the tuning rows gave no value. One
tune run takes about 9 minutes alone. The time-out is now 90 minutes for tune and 40 for quad
and skew, which leaves room for a machine with fewer cores.

Within-pair phase set by the tank alone
---------------------------------------

With four separate coils the common mode of a pair resonated close to its differential mode,
because the other pair's coils and tanks hold P near AC ground. A detuning of one half then
turned into phase inside the pair at about 2.6 degrees per fF. Each pair's coils are now the two
halves of one centre-tapped spiral with its tap on P, which lifts the pair's common mode far
above the quadrature mode without adding tank capacitance. ``spice/coils.py`` computes the
coupling from the planned geometry (two interleaved turns on TopMetal2, 29.5 um outer side,
4 um lines, 2 um gaps) by Greenhouse's partial-inductance method: each half has 32.6 pH of self
inductance, the coupling inside a pair is 0.532, so each half presents 50 pH in the quadrature
mode and 15.3 pH in the pair's common mode. The coupling between an I half and a Q half is
-0.0077 or -0.0074, and the two nearly cancel in the differential modes. The common mode of a
pair now resonates near 145 GHz, which raised the second harmonic at the outputs to -19.7 dBc
on the first core (``signoff sim ... quad --corner tt --out build/sim/coil_tt``); with the varactor
ring it reads -26.2 dBc.

Sense ring as fixed tank capacitance
------------------------------------

The tank bench showed that the 25 fF cap_cmim ring presented 40 fF at each base, half the tank,
and also gave 7.9 of the core's 10.3 mS of negative conductance (core without the ring: 14.3 fF
and -2.5 mS). No varactor on the tank node could then tune enough. The ring is now the tuning
element: each ring element (``snapquad_var``) is two groups of five sg13_lv_pmos cells in
anti-series between two 300 fF couplings, with the shared n-well fed from VTUNE and both gate
nodes from VGV, and the tank varactors are gone. The element alone reads 30.5 fF with a Q of 6.6
at VTUNE 0.5 V and 41.2 fF with a Q of 5.7 at 1.7 V (``benches/var_cv.sp``). Cells with 1 um
fingers (ng=10) gave the flattest negative conductance over VTUNE: ng=20 lost 1.3 mS of it at the
high-capacitance end.

Not enough loop gain at slow and 85 C
-------------------------------------

With four core units at 2 mA each and the varactor ring, the tune run at slow, 85 C decayed from
its kick at both ends of VTUNE (``--out build/sim/v3_ts``, "oscillation not sustained"). The tank
bench at slow and 85 C gave -3.2 mS of core conductance against 3.9 mS of loss, half of what
typical gives. More current made it worse (10 mA a side: -2.9 mS) and less current better (6 mA:
-3.7 mS), so the core units were in high injection at the hot slow corner. Six units at 1 mA
each give -5.6 mS there, at 5 fF more tank capacitance and 18 mW less power, and the six area
draws a half average better than four. The efbuf tap was cut from 11 fF over 8 fF to a single
5 fF coupling to win that capacitance back (7.8 to 4.0 fF on the tank), which halved the output
amplitude to about 31 mV into 50 ohm. With no fixed lower leg the follower's own junctions set the
tap ratio, and the efbuf devices alone then gave up to 0.41 dB of amplitude spread over ten seeds
(``--out build/sim/contrib_efbuf``). The tap is now 6 fF over 4 fF (4.9 fF on the tank).

Tank budget
-----------

The tank bench at typical (``signoff sim signoff/snapquad.toml tank --corner tt``, six core
units, 5 fF efbuf tap, ring elements with their estimated plates and well junction) gives each
block's share at the I+ node in the quadrature mode. The core without its ring comes from a copy
with the ring elements removed.

.. list-table::
   :header-rows: 1

   * - Share at typical, 27 C
     - VTUNE 0.5 V
     - VTUNE 1.7 V
   * - Core HBTs, Colpitts path and core wiring
     - 17.2 fF, -2.56 mS
     - 17.2 fF, -2.56 mS
   * - Sense ring (varactor elements)
     - 45.7 fF, -4.35 mS
     - 63.5 fF, -4.65 mS
   * - efbuf tap
     - 4.0 fF, 0.13 mS
     - 4.0 fF, 0.13 mS
   * - Coil oxide and estimated wiring
     - 5.0 fF
     - 5.0 fF
   * - Coil loss
     - 3.63 mS
     - 3.63 mS

The tap is now 4.9 fF. The band's shift from typical at VTUNE 0.5 V, one cause at a time
(``build/split.toml``, a scratch configuration with one corner setting changed at a time), is
in fF of tank capacitance, where 1 fF moves the band by about 0.5 GHz:

.. list-table::
   :header-rows: 1

   * - Cause
     - Toward slow
     - Toward fast
   * - HBT (cje, tf)
     - +3.9 fF
     - -4.0 fF
   * - cap_cmim
     - +1.9 fF
     - -2.0 fF
   * - MOS (ss, ff)
     - -0.8 fF
     - +0.8 fF
   * - rppd
     - -0.2 fF
     - 
   * - Supply (2.375 V, 2.625 V)
     - +0.1 fF
     - -0.1 fF
   * - Temperature (85 C, 0 C)
     - +1.9 fF
     - -0.9 fF

The HBTs set half of the spread, so the six-unit core widened it. The temperature share could be
taken out by a VGV that rises by about 2.2 mV/K, which has not been tried.

Contribution of each device class to the phase error
----------------------------------------------------

Ten seeds at typical, VTUNE held at 1.2 V, with mismatch drawn in one device class and
``mm_ok=0`` on every other device (scratch copies of the cells of the six-unit core with the 5 fF
efbuf tap, ``--out build/sim/contrib_*``). Within-pair is the larger of the two pairs' deviations
from 180 degrees.

.. list-table::
   :header-rows: 1

   * - Class drawn
     - Phase error
     - Within a pair
     - I/Q
     - Amplitude spread
   * - Core HBTs
     - 0.22 to 2.38 deg
     - 0.25 to 1.10 deg
     - 0.08 to 2.04 deg
     - 0.05 to 0.43 dB
   * - Core tails
     - 0.30 to 1.34 deg
     - 0.24 to 1.72 deg
     - 0.01 to 0.42 deg
     - 0.06 to 0.27 dB
   * - efbuf
     - 0.25 to 1.09 deg
     - 0.17 to 0.84 deg
     - 0.01 to 0.78 deg
     - 0.11 to 0.41 dB
   * - Ring elements
     - 0.04 to 0.12 deg
     - 0.01 to 0.07 deg
     - 0.03 to 0.11 deg
     - 0.01 to 0.02 dB

The run with the core's resistors and capacitors alone failed on a stale device-voltage list and
was not repeated, and the bias block and the 160 GHz buffer were not drawn alone. With every
device drawn, the quad bench gave 0.89 to 2.19 degrees and 0.15 to 0.57 dB over nine seeds at
typical (``--out build/sim/v5_mc_tt``); the tenth stopped on a time step in the 160 GHz buffer of
that moment. The centre-tapped coils moved the core HBTs' share from within a pair (4.27 degrees
on the first circuit) to I/Q, which the sense ring sets. The efbuf's amplitude share came from the
single-coupling tap, which is why the tap has its lower leg again.

Ring bias recovery after EN
---------------------------

The core emitters move when EN rises, and each ring element's emitter-side coupling passes the
step to its gate node, which recovers through the gate feed. With 5 kohm feeds the quad run at
typical read 81.37 GHz at the VTUNE where the search runs read 80.0 GHz
(``--out build/sim/qs_tt``). The feeds are now 2 kohm (0.8 ns), at a cost of 0.25 mS of core
conductance. The recorded run still reads 0.7 to 1.4 GHz above the search runs at the same
VTUNE (81.0 GHz at typical with the search aimed at 79.6 GHz, ``--out build/sim/m1_quad``), so
the search aimed at 79.2 GHz. With the 11.25 um ring cells and the 0.61 coil coupling the
recorded run read 80.74 GHz at typical, 80.25 GHz at slow and 80.07 GHz at fast
(``build/sim/v6_tf`` and a scratch run at slow), and the search now aims at 78.9 GHz.

160 GHz output with the centre-tapped coils
-------------------------------------------

With the centre-tapped tank coils the quad bench read -26.7 dBm at typical
(``signoff sim signoff/snapquad.toml quad --corner tt --samples 0``). Each stage of the path
was measured on that run and on a small-signal model of the buffer and transformer, driven by
the emitter nodes as a source. The source was fitted from two scratch runs with different loads
on CM_I and CM_Q, and it predicts a third within 0.5%.

.. list-table:: What sets the 160 GHz output, typical, nominal devices
   :header-rows: 1

   * - Stage
     - Measured
   * - 2f at each emitter node, open circuit
     - 25.2 mV behind 7.5 - j8.2 ohm
   * - 2f at CM_I and CM_Q
     - 18.5 mV each, 37 mV differential
   * - Share that reaches the pair's bases
     - 0.21, from the 10 fF coupling against the pair's input capacitance
   * - Pair and cascode transconductance at 160 GHz
     - 27 mS differential, against 35 mS at 1 GHz
   * - Collector swing against base swing
     - 6.5 times
   * - Transformer
     - 0.40 V/V, 64% of the primary power reaches the load, response peaks near 140 GHz

.. list-table:: Candidate changes, each alone, small-signal model at typical
   :header-rows: 1

   * - Change
     - Output power
   * - Today's buffer (the transient run reads -26.7 dBm)
     - -26.3 dBm
   * - 30 fF coupling
     - -21.6 dBm
   * - 100 fF coupling
     - -19.0 dBm
   * - Unlimited coupling
     - -17.3 dBm
   * - 100 fF coupling and a 40 pH series coil
     - -12.5 dBm (the transient run reads -12.5 dBm)
   * - The same with the transformer retuned to 157 GHz
     - -11.2 dBm

The series coil resonates the emitter capacitors, the coupling and the pair's input
capacitance, and it gives most of the gain. The rest came from the buffer itself. A pair
biased with its base-collector junction 0.2 V reverse, rather than 0.3 V forward, gave 0.9 dB
more available gain at slow. At 13 mA an Nx=6 pair device a side gave 0.7 dB more at slow than
Nx=4, because its lower input resistance matches the low source resistance of CM_I and CM_Q
better, and an Nx=3 cascode gave 0.3 dB more than Nx=4. The results of the finished buffer are
in the last entries below.

160 GHz output short of the plan at slow
----------------------------------------

The slow corner runs at 76.9 GHz, so its second harmonic is at 154 GHz, and the emitter nodes
deliver 17.8 mV there against 25.2 mV at typical. The power available at CM_I and CM_Q is
then -19.6 dBm, and the buffer's maximum available gain at 154 GHz is 12.3 dB, so lossless
matching would give -7.3 dBm. The small-signal model places the rest as follows.

.. list-table:: Power budget at slow, nominal devices
   :header-rows: 1

   * - Step
     - Power
     - Lost
   * - Drawn from CM_I and CM_Q
     - -20.4 dBm
     - 0.8 dB input mismatch
   * - Into the buffer, after the match coils
     - -21.3 dBm
     - 1.0 dB in the coils
   * - Out of the cascodes
     - -10.4 dBm
     - 1.4 dB short of the available gain
   * - Into 100 ohm
     - -12.1 dBm
     - 1.7 dB in the transformer

The transformer presents a much lower load than the cascodes' optimum, because a larger ratio
loses more in its windings than it gains, and it also has to keep the collector swing at fast
within the collector-emitter limit. A second gain stage, or more second harmonic from the core,
is needed to reach the planned -11 dBm at the worst seed.

Buffer stack did not fit at slow with the resonant input
--------------------------------------------------------

With a current-source tail on VBN and the pair's bases on VBH, the base-collector forward
voltages of the tail and of the pair add up to VBN plus two Vbe minus VCC, which is 0.71 V at
slow in operation (scratch run, nominal devices). The resonant input adds about 30 mV of 2f
swing to the pair's junction, so the two could not both stay under 0.38 V. The tail is now a
resistor, and the pair takes its bias from VBN, so the pair and its tail copy the mirror
reference at every corner. The cascode bases sit at VCC - 0.23 V on a divider between VCAS and
VBH, which leaves the pair's junction near 0 V at slow and its collector-emitter voltage at
1.3 V at fast. The pair also gains 0.9 dB at slow from its reverse-biased junction.

Idle buffer pair over 1.5 V with EN low
---------------------------------------

With the pair's bases on VBN and a resistor tail, the pair's emitters sit at VEE with EN low,
while the cascode follows its VCC-referenced base. The idle pair then read 1.58 V
collector-emitter at typical and 1.76 V at fast (scratch operating point, EN low). With EN low
VBH is now pulled down to a diode drop, which takes the cascode bases to about 2 V. The idle
pair reads 1.23 V at typical and 1.36 V at fast. A diode is used rather than a resistor, because
after EN falls the pair's bases follow VBN down slowly, and a lower cascode base would then
forward-bias the pair's junction at slow.

Bias settling slowed by the 160 GHz buffer
------------------------------------------

The first version of the new buffer read 0.332 ns for the bias to settle at slow, against
0.3 ns (``signoff sim signoff/snapquad.toml quad --corner tt,slow,fast --samples 0``). Two
causes were found in scratch runs at slow. The gate of the VBH switch, driven from the EN
inverter's output, slowed the run switch of the VBN helper, and a separate small inverter
brought the bias time from 0.308 to 0.265 ns. The 478 fF couplings also drew their charge from
VBN at EN rising, which drained the helper's supply capacitor. The next run read 0.419 V of
base-collector forward voltage on the VBN helper at slow. Couplings of 150 fF cost 0.1 to 0.2 dB
of output and bring the helper to 0.374 V, and the bias settles in 0.269 ns at slow.

Cascode over 1.5 V during start-up
----------------------------------

A later run read 1.505 V collector-emitter at typical and 1.562 V at fast, on the buffer's
cascodes 0.56 ns after EN rose. VBH and the cascode bases were still recovering from their EN-low
level behind 0.2 pF and 0.5 pF while the output had already reached full swing. With 50 fF on
VBH and 0.2 pF on the cascode bases, which changes nothing at 160 GHz, the run reads 1.389 V at
typical and 1.463 V at fast.

Cascode over 1.5 V after EN falls
---------------------------------

A scratch run with EN falling at 1.5 ns, so that the decay can be followed for 2 ns, read
1.496 V collector-emitter on the cascodes at typical and 1.526 V at fast, 0.6 to 0.8 ns after
EN fell. The VBH switch had taken the cascode bases down within 0.3 ns, while the oscillation
and VBN, whose helper cannot sink, take well over 1 ns to decay. The switch gate now charges
through 58 kohm, so the cascode bases follow about 1 ns after EN falls. The same run reads
1.35 V on the cascodes and 1.22 V on the pair at typical, and 1.41 V and 1.40 V at fast. If VBN
is later given a discharge path, the delay must be shortened with it, because the idle pair
reaches 1.76 V at fast when its current stops while the cascode bases are still high.

Bias transistors near the base-collector limit at slow
------------------------------------------------------

A rerun of sample 1 of ``signoff sim signoff/snapquad.toml quad --corner slow --samples 10``
that wrote every device node put the sense transistor at 0.407 V of base-collector forward
voltage, the VBN helper at 0.379 V and the PTAT transistor at 0.371 V. The bias block keeps
its own transistors at 0.38 V or less, under the 0.4 V row. The sense transistor had its
base on VBN while the park clamp held its collector about 0.35 V lower. Its base now takes
0.85 VBN from a tap of the VBN bleed, with 1.15 kohm of degeneration for about 130 uA. The
helper's collector dipped 50 mV as it sourced the tail base charge at EN rising, so the
helper supply capacitor was doubled to 3 pF. With its base on the tap the sense no longer
conducts with EN low, which raised the EN-low park node at fast by 34 mV, and the park
divider's foot was cut from 14.1 to 13.4 kohm to hold VBP, VBE and the sense's Vce where
they were. Over the same ten seeds (which are new draws, because the added resistor moves
every later mismatch draw) the sense reads 0.23 V at most, the helper 0.32 V and the PTAT
transistor 0.371 V. The row itself stays open at 0.474 V. Its peaks are the core tails
about 0.35 ns after EN rises, while VBP is still parked, and the 80 GHz buffer tails during
start-up.

VBN discharge against the core tails' Vce at fast
--------------------------------------------------

A diode-connected bank of 100 tail units on VBN, switched at its foot by a 40 um sg13_hv
NMOS driven from EN, settled the supply current in 0.42 ns at tt, 0.51 ns at slow and
0.64 ns at fast (``signoff sim signoff/snapquad.toml quad --corner tt,slow,fast --samples 0``),
but the core tails reached 1.61 V at fast and t_bias rose to 0.31 ns at slow. The driver's
26 um of gate on EN slowed the pin's edge and released the bank 0.2 ns after EN rose. The
Vce excess has a deeper cause. Once the tails stop, a core emitter falls only as fast as
the 1% trickle discharges it, so each tail collector sits at VBP less a trickle Vbe. At fast
VBP parks at 2.15 V with a time constant of about 0.25 ns, set by its 383 ohm against the
core's base network, and the core transistors are still several kelvin warm from operation
(their thermal time constant is near 5 ns). The tails therefore sit near 1.50 V for
nanoseconds after any quick turn-off. Scratch copies of the quad deck with the whole circuit
read 1.52 to 1.57 V at fast with weaker switches, a bank on the trickle stack, a three times
stiffer park divider or a VBP driver of 2.5 times the current. Only a discharge too slow to
settle within the run stayed under 1.5 V. No discharge is fitted and the off_settle row
stays open. It needs VBP to park about 60 mV lower at fast and to get there before the
tails stop, which calls for a faster park node, a VBP driver of lower impedance and a check
of every stack's Vce with EN low while the core is still warm.

Tuning range with the varactor ring
-----------------------------------

The tune bench on the varactor ring (the clean-clone run of ``.ci/run`` at commit 4039f2f) reads
74.9 to 82.7 GHz at slow and 85 C, 76.0 to 84.1 GHz at slow and 0 C, 76.9 to 85.2 GHz at typical
and 85 C, 77.9 to 86.5 GHz at typical and 0 C, and 80.1 to 89.3 GHz at fast and 0 C, with no
sign change of the tuning slope. The high end holds everywhere, but the fast corner at 0 C no
longer reaches 79 GHz, because leaving the ring's estimated plates and well junction to the
extraction moved the band up by about 1.5 GHz. The same run reads 1.526 V of collector-emitter
voltage at fast and 0 C at VTUNE 0.5 V. Both rows stay open. The spread table above points at
the next attempt: a VGV that rises with temperature takes out about 2.8 fF of the spread, and
the fast corner's band can then be moved down.

SystemVerilog model
-------------------

``model/snapquad.sv`` is a timed real-number model of the LO for records too long for
ngspice, such as VTUNE ramps and dense tuning curves. It holds the frequency against VTUNE,
the amplitude and phase of each 80 GHz output, the amplitude and phase of the 160 GHz output
and the start-up envelope after EN. It updates its outputs every 0.25 ps and runs in Icarus
Verilog (``iverilog -g2012``) and in Verilator (``--binary --timing``) with the same results.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - EN
     - logic in
     - Enable. Every output is 0.0 while EN is low, and NaN while it is unknown.
   * - VTUNE
     - real in
     - Tuning voltage in V, the 1 kohm source's level as the tune bench sets it. Values outside
       the fitted range are held at its ends.
   * - OUT_IP, OUT_QP, OUT_IN, OUT_QN
     - real out
     - 80 GHz outputs in V across their 50 ohm loads
   * - OUT_HP, OUT_HN
     - real out
     - 160 GHz output in V, half the differential swing on each pin

Once EN rises, the model waits 300 ps for the bias (the start-up budget's bias share, which
the model bench does not measure) and then grows the squared envelope by the logistic law
from the tank's thermal voltage, sqrt(kT/C) with C from the frequency and the 50 pH coil half.
The 160 GHz output follows the square of the envelope. EN falling turns every output off at
once, and the model has no mismatch, supply or temperature input.

Fit
~~~

You make the fit with ``make model``, which runs ``signoff sim signoff/snapquad.toml model
--corner tt --out build/sim/model`` and copies the parameter file and the transistor figures
to ``build/model/``. The bench (``model/run_model.py``) simulates the whole circuit at twelve
VTUNE points from 0.5 to 1.7 V with EN high from the start. Each run starts from a quadrature
kick of about 30 mV on the four tanks, so that its growth to full swing is recorded, and stops
at 1 ns. At most four ngspice runs go at once, and ``SNAPQUAD_MODEL_JOBS=2`` lowers that on a
shared machine. ``analysis/phases.py`` measures the last 24 periods of each run, and the
envelope's growth rate from the periods between 2% and 85% of the final power.

``model/fit.py`` takes the seven points at 0.5, 0.7, 0.9, 1.1, 1.3, 1.5 and 1.7 V and writes
``snapquad_params.svh`` into the run folder. Frequency follows a shape-preserving cubic
Hermite curve through the seven points, so the model is monotone wherever the transistors are.
Amplitudes, phases, the 160 GHz amplitude and the growth rate are interpolated linearly. The
model's testbench (``model/tb_snapquad.sv``) then runs the model at every 0.1 V from 0.5 to
1.7 V, measures frequency, phases and amplitudes from its own zero crossings and fails if a
figure leaves the range that the parameter file gives for that point. The bench compares the
model with the transistors at the other five points (0.6, 0.8, 1.2, 1.4 and 1.6 V).

Figures
~~~~~~~

From ``signoff sim signoff/snapquad.toml model --corner tt --out build/sim/model_1``, typical
corner, nominal devices, schematic netlists:

.. list-table::
   :header-rows: 1

   * - VTUNE
     - Transistors
     - Model (Icarus and Verilator)
     - Difference
   * - 0.6 V
     - 85.687 GHz
     - 85.684 GHz
     - -0.004%
   * - 0.8 V
     - 84.918 GHz
     - 84.922 GHz
     - +0.004%
   * - 1.2 V
     - 83.168 GHz
     - 82.966 GHz
     - -0.242%
   * - 1.4 V
     - 79.654 GHz
     - 79.817 GHz
     - +0.204%
   * - 1.6 V
     - 77.794 GHz
     - 77.780 GHz
     - -0.018%

The worst difference, 0.24% at 1.2 V, meets the specification's 0.5%. It lies at the bend of
the ring's C-V curve, where the frequency falls 2.3 GHz between the 1.1 and 1.3 V knots.
The model's tuning curve spans 77.53 to 86.11 GHz. At the five check points the model's
amplitudes are within 0.16 dB of the transistors', its phases within 0.002 degrees and its
160 GHz amplitude within 0.33 dB. It reads 0.05 degrees of phase error, -10.6 dBm at
160 GHz at worst and at most 0.61 ns from EN to 90% of full swing. The twelve transistor
runs took 9.9 CPU minutes and the Verilator build about half a minute more. The pin's
v(vtune) sits 2 mV above the source at every point, which the fit ignores.

The planted fault ``ring_well_on_vgv`` returns the ring element's well resistor to VGV in
place of VTUNE. Under ``signoff run signoff/snapquad.toml --only faults -v`` the model bench
then reads 84.60 GHz at every point, and the project row ``model_tune_low`` fails at typical.
The frequency error stays near zero, because the model is fitted to the faulty transistors
too.

Turn-off time budget
--------------------

The off_settle figure reads 0.68 ns at every corner because the supply current never enters
its band before the quad run ends, 0.68 ns after EN falls. The band is 10% of the EN-low
current, which is 0.67 mA at fast and 0.39 mA at slow. Scratch copies of the quad deck with the
whole circuit, at the VTUNE of the signoff run and with every bias node saved
(``build/scratch/base_fast`` and ``base_slow``), split the 0.68 ns as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - What sets it
     - Measured
   * - VBN decay
     - The helper cannot sink, so only the 14 kohm bleed and the tails' base current discharge
       VBN.
     - VBN falls from 1.058 to 0.934 V in 0.65 ns at fast against its EN-low 0.655 V. The
       supply still draws 45 mA at fast and 42 mA at slow. This part alone sets the 0.68 ns.
   * - Tank ring-down
     - A Q of 12 at 80 GHz, about 50 ps once the tails stop.
     - Not limiting.
   * - VBP and VBE park
     - Both follow VBN through the sense replica, so they start to move only as VBN falls.
       VBP moves 0.22 V at fast, which is 0.57 mA through its 383 ohm.
     - After a fast VBP step, the ring's 2 kohm gate feeds (0.8 ns) return charge into the
       bases and hold VBP 70 to 110 mV above its park for about 0.3 ns.
   * - VBH switch
     - The 58 kohm gate delay.
     - VBH leaves its EN-high level 0.45 ns after EN falls. The divider and diode current then
       changes by about 0.7 mA, more than the slow band on its own.
   * - 160 GHz pair bases
     - Fed from VBN through 1 kohm, with the 150 fF coupling and the pair on each base.
     - They follow VBN with a time constant of 0.22 to 0.29 ns, so the pair's 14 mA reaches
       the band about 0.55 ns after VBN has fallen.

The budget leaves the bias block with two demands that pull against each other. The 160 GHz
pair needs VBN down within about 0.05 ns of EN falling, while every core tail needs VBP at its
park before it stops, and the ring's recovery keeps VBP above its park for about 0.3 ns after
any fast step.

EN-driven park with a capacitive VBN kick
-----------------------------------------

This attempt parked VBP and VBE from EN directly and then pulled VBN down. A divider released
by an sg13_hv NMOS on EN drove a third transistor on each of the shared VBP and VBE sink
emitters, so both parked as soon as EN fell, and VBP parked 100 mV lower than before at fast
(2.048 V against 2.148 V with EN low). The trickle stack was made six times larger at the same
density and switched onto VBN by a 40 um sg13_hv NMOS with its own inverter, a 0.13 pF cap_cmim
from an EN-driven inverter pair kicked VBN down, and the VBH gate resistor was cut to 5 kohm.
Scratch runs with EN high from a kicked start and EN falling at 1.2 ns (``build/scratch/s5_fast``
and ``s5_slow``) settled the supply current in 0.59 ns at fast and not within 0.9 ns at slow.
The whole-circuit run (``signoff sim signoff/snapquad.toml quad --corner tt,slow,fast --samples 0
--out build/sim/kick_tsf``) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - off_settle_ns
     - 0.66 (never settles)
     - 0.66 (never settles)
     - 0.455
   * - t_bias_ns
     - 0.702
     - 0.633
     - 0.350
   * - vce_peak_v
     - 1.406
     - 1.322
     - 1.533
   * - vbc_fwd_peak_v
     - 0.439
     - 0.456
     - 0.453
   * - f_ghz
     - 81.20
     - 80.23
     - 80.98

Only the fast corner met off_settle, and there the core tails went over 1.5 V. Four causes
were found. The kick stopped the tails about 0.2 ns after EN fell, while the ring's
recovery still held VBP near 2.16 V, so the core tails reached 1.53 to 1.54 V at fast. The kick's rising
step adds to the charge that the helper delivers, and the helper cannot sink, so VBN overshoots
after EN rises. t_bias then reads 0.35 to 0.70 ns, and the larger tail current moves the
typical band to 81.20 GHz, over the quad_band row's 81.0 GHz. The added gates on EN also moved
its VCC/2 crossing from 0.122 to 0.141 ns. At slow the inverter pair delayed the kick to 0.25 ns,
and the 160 GHz pair bases still carried 2.4 mA of excess current 0.5 ns after EN fell. The
boost transistors' collectors sit on the 40 um VBP cascode, which dropped to 1.1 V during the
step, so they reached 0.46 V of base-collector forward voltage.

Two earlier variants of the same attempt failed as well. With the trickle stack switched onto
VBN alone, the stack's own node rose 40 mV under the charge that VBN dumped into it, and VBN
took 0.9 ns to settle. A one-shot pull-down to VEE from two series NMOS undershot VBN by 100 mV,
which cut the core tails off entirely, so the core emitters rose to VBP minus 0.58 V and the
tails read 1.56 V at fast.

The bias block is back to its earlier state and the off_settle row stays open. The next attempt
needs a VBP that holds its park against the ring's recovery current (a driver well below
383 ohm during the turn-off, or a feed of the ring gates that recovers faster), and a VBN step
whose rising edge adds no charge. The 160 GHz pair's 1 kohm base feed sets a floor near 0.5 ns
at slow for any discharge that starts after VBP has parked.

Ring cell width and the band
----------------------------

With 10 um ring cells the fast corner at 0 C stopped at 80.11 GHz (the CI run of commit 9b22619).
Scratch copies of the tree with wider cells, run with ``signoff sim signoff/snapquad.toml tune``
at the two corners that bound the band, read as follows.

.. list-table::
   :header-rows: 1

   * - Cell width
     - Fast, 0 C, low end
     - Slow, 85 C, high end
   * - 10 um
     - 80.11 GHz
     - 82.7 GHz
   * - 11 um
     - 78.99 GHz
     - 81.53 GHz
   * - 11.25 um
     - 78.72 GHz
     - 81.25 GHz
   * - 12 um
     - 77.95 GHz
     - 80.46 GHz

The cells are now 11.25 um wide (``build/sim/t1125_fast0`` and ``t1125_slow85``), which leaves
about 0.25 GHz at both ends. The wider ring also lowers the VTUNE at which every corner runs,
and the slow corner then gains swing. With 12 um cells the slow quad run (nominal devices)
found 1.19 V in place of 1.44 V, the outputs grew from 24.3 to 26.1 mV, the 160 GHz output from
-15.5 to -13.8 dBm and start-up fell from 1.66 to 1.15 ns. With 11.25 um cells the same run
reads -13.9 dBm and 1.17 ns at 1.28 V. The element's loss is therefore higher at the top of
the VTUNE range, where the cells are deepest in depletion.

The element's layout takes its finger width from the device table, and its rows are 2.35 um
apart so that each gate strap clears the next row's diffusion straps at the Metal1 spacing. The
bias resistors moved up by 0.35 um to keep their pSD clear of the last row. The core's
configuration passes with the redrawn element (``signoff run signoff/snapquad_core.toml``).

Coil line width and the 160 GHz output
--------------------------------------

A scratch run at slow with the pair coupling of the tank coils raised from 0.53 to 0.65 (each
half still 50 pH in the quadrature mode) read -12.9 dBm of 160 GHz output on sample 7, against
-15.7 dBm. The second harmonics of a pair's halves are in phase, so they see the pair's common
mode inductance, which falls from 15.3 to 12.1 pH when the coupling rises to 0.61. The coil
script gives 0.61 with TopMetal2 lines and gaps of 2 um, the rule minimum, in place of 4 um
lines. With the 11.25 um ring cells and these coils, scratch runs at slow read -11.9 dBm with
nominal devices and -12.6 and -12.1 dBm on samples 5 and 7, against -13.9 dBm with the old
coils. The phase error of the two samples did not move beyond 0.2 degrees. The pi model keeps
the specification's Q of 12, so it does not show that a 2 um line has about twice the metal
loss of a 4 um line.

The CI run of commit 1681e01 reads -12.1 to -13.7 dBm on nine slow samples and -14.9 dBm on
sample 9. Scratch reruns of samples 9 and 1 from that run, saving the 160 GHz path
(``build/contrib/p160_slow_sample_*``), place the difference in the core. The four emitters give
10.6 to 12.7 mV of second harmonic on sample 9 against 14.5 to 16.0 mV on sample 1, and the
buffer's gain from its bases to its collectors is 8.1 against 8.6. Sample 9 also runs at the
lowest VTUNE of the ten (1.21 V), so its core transistors present the least capacitance of the
set. The row stays open at slow.

Phase error at slow under mismatch
----------------------------------

The CI run of commit 9b22619 read 3.50 degrees at slow on sample 7 against 3.0, and 0.71 to
2.29 degrees elsewhere. A rerun of the slow samples (``signoff sim signoff/snapquad.toml quad
--corner slow --samples 10 --out build/sim/mc_slow``) gave the same figures, and the phasors of
its raw files split the error in two. The tank nodes are within 0.73 to 2.16 degrees of
quadrature, while the four outputs carry an even-mode component of 2.3 to 2.8% of their
amplitude, against 0.66% at the tanks. A common component added to four outputs in quadrature
turns I+ and I- opposite ways and Q+ and Q- opposite ways, which is the pattern of every
sample (sample 5: +0.99, +0.79, -1.04 and -0.74 degrees from each buffer's own input).

The buffers' own mismatch does not cause it. An AC run of one efbuf at slow with each device
moved by its one-sigma draw (HBT area 10%, rppd sheet 1.5%, cap_cmim 1% over the square root of
its area) gives about 0.18 degrees in all, mostly from the 280 ohm shunt (0.15 degrees).
Sample 5 rerun with the efbuf devices held at their nominal values
(scratch, ``mm_ok=0`` on the efbuf alone, which leaves the core's draws in place) gave the same
outputs within 0.1 degree. The common component comes in through VBN. With mismatch the four
core tails' collector-base currents no longer cancel on VBN, which carries 1.59 mV at 80 GHz on
sample 5 against 0.06 mV with nominal devices (1.73 mV with the 11.25 um cells and 0.61 coupling), and every efbuf tail turns that ripple into
output current.

.. list-table:: Attempts on sample 5 and sample 7 at slow (scratch copies of the sample decks)
   :header-rows: 1

   * - Change
     - Sample 5
     - Sample 7
     - Note
   * - None (10 um ring cells, 0.53 coupling)
     - 2.51 deg
     - 3.50 deg
     - VTUNE 1.46 and 1.45 V
   * - Ring cells 12 um, so every corner runs at a larger ring
     - 2.64 deg
     - 3.69 deg
     - VTUNE 1.21 and 1.19 V; the lock was not the limit
   * - Pair coupling 0.65
     - not run
     - 3.43 deg
     - the within-pair lock was not the limit
   * - 11.25 um cells, 0.61 coupling and 200 fF from VBN to VEE
     - 1.84 deg (2.60 without the capacitor)
     - 3.17 deg (3.66 without)
     - VBN ripple 1.73 to 1.06 mV; t_bias 0.296 ns at slow against 0.3

The capacitor cut the output's even-mode component to 1.75% but took the bias settling to the
edge of its row, so it was not kept, and the row stays open. The next attempt must keep the
ripple out of the efbuf tails without adding charge to VBN at EN rising, for example a bias
line for the four buffers of its own, or fewer and denser core tail units with less
collector-base capacitance on VBN.

A run with one device class drawn at a time (``mm_ok=0`` on every other class, sample 7) read
2.02 degrees for the core HBTs, 0.56 for the core tails, 0.34 for the efbuf, 0.26 for the ring
and under 0.1 for the bias block, the 160 GHz buffer and the core's resistors and capacitors.
These do not add up to the sample's own 3.50 degrees, so they are read as sizes only.

The CI run of commit 1681e01 reads 2.67 degrees at worst over the thirty samples (slow), so the
row is met there. Its draws are new ones, because the bias block gained devices (the PTAT VGV)
that come before the core in the netlist and move every later draw. The VBN path above is still
in the circuit, and a later change that moves the draws again can bring a sample back over 3
degrees.


160 GHz cascodes over 1.5 V at fast and 0 C
--------------------------------------------

The tune bench went over the 1.5 V collector-emitter row at fast and 0 C with the 11.25 um ring
cells. A scratch copy of its deck at that corner that writes every saved node
(``build/scratch/vce_fast0``) places the peak on the 160 GHz buffer's cascodes, not in the core.
They read 1.514, 1.517, 1.511, 1.424 and 1.421 V at VTUNE 0.5, 0.8, 1.1, 1.4 and 1.7 V, each
0.13 to 0.14 ns into the run, as the oscillation first reaches full swing and the 160 GHz swing
at the transformer overshoots. In steady oscillation they read 1.465 to 1.470 V. The core
transistors reach 1.11 V and the core tails 1.30 V in the same runs.

A cascode's collector-emitter voltage is VCC less its base, plus its Vbe, plus the 160 GHz
swing at its collector. The base divider hung from VBH at VCC - 0.58 V, which put the bases
0.233 V below VCC at fast. The cascode Vbe is 57 mV higher at 0 C than at 85 C, so the DC
level was 1.158 V at fast and 0 C against 1.101 V at fast and 85 C. The swing added 0.31 V in
steady oscillation and 0.36 V in the overshoot. VBH comes from a resistive divider and follows
only two thirds of a change of VCC, so the bases sit furthest below VCC at fast.

The VBH top resistor was cut from 2.41 to 1.56 kohm. VBH now sits at VCC - 0.48 V and the
cascode bases 0.193 V below VCC at fast, which lowers the cascodes' DC level to 1.120 V at fast
and 0 C (scratch operating points in ``build/scratch/op``). The pair below the cascodes gains
the same 40 mV of collector-emitter voltage, 1.25 V in DC at fast and 0 C and 1.32 V at fast
and 85 C, and its base-collector voltage at slow falls by as much. VBP is unchanged, so the
core tails' base-collector voltage at slow is unchanged too.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Reads
   * - ``signoff sim signoff/snapquad.toml tune --corner fast --at temp=0 --out build/sim/vbh048_tune_fast0``
     - vce_peak_v, f_lo_ghz, f_hi_ghz, vox_peak_v
     - 1.480 V, 78.72 GHz, 87.74 GHz, 0.975 V, no sign change of the tuning slope
   * - ``signoff sim signoff/snapquad.toml quad --corner tt,slow,fast --samples 0 --out build/sim/vbh048_quad_tsf``
     - vce_peak_v at tt, slow and fast
     - 1.387, 1.313 and 1.474 V
   * - same
     - vbc_fwd_peak_v at tt, slow and fast
     - 0.321, 0.359 and 0.291 V
   * - same
     - f_ghz, t_bias_ns and t_settle_ns at slow, power_mw at tt
     - 80.25 GHz, 0.251 ns, 1.18 ns, 166.1 mW
   * - same
     - p160_dbm at tt, slow and fast
     - -10.08, -13.91 and -8.47 dBm
   * - ``signoff sim signoff/snapquad.toml quad --corner slow --samples 10 --out build/sim/vbh048_quad_slow_mc``
     - vbc_fwd_peak_v, vce_peak_v, t_bias_ns and t_settle_ns over ten seeds at slow
     - 0.349 to 0.371 V, 1.314 to 1.329 V, 0.245 to 0.257 ns, 1.04 to 1.23 ns
   * - same
     - p160_dbm over ten seeds at slow
     - -14.62 to -12.82 dBm, four seeds under -14 dBm

The tune bench was run at fast and 0 C only. The other corners and temperatures of the tune
rows were not run with this change.

VGV with a temperature slope
----------------------------

The tank gains capacitance as it warms and the ring's cells reach inversion at a lower gate
voltage, so the band sits lowest at slow and 85 C and highest at fast and 0 C. VGV is now a
PTAT current into a resistor. An npn13G2 of Nx=8 on the reference's base, with 7 kohm to the
reference's emitter, carries about 22 uA at 27 C, and an sg13_hv PMOS mirror sources that
current into 36 kohm. VGV rises with temperature, which keeps the cells further from inversion
in the heat and closer to it in the cold. Because the PMOS mirror sets the current, VGV does
not follow VCC. The extra current into the reference's emitter is taken out of its resistor
(585 to 560 ohm), which keeps VBN within 3 mV of its earlier value at every corner. Scratch
operating points of the whole circuit at each corner's own supply (``build/scratch/op``) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - VGV at 0 C
     - VGV at 27 C
     - VGV at 85 C
   * - tt
     - 0.723 V
     - 0.781 V
     - 0.906 V
   * - slow
     - 0.752 V
     - 0.810 V
     - 0.935 V
   * - fast
     - 0.693 V
     - 0.751 V
     - 0.875 V

The slope is 2.2 mV/K at tt, and VGV moves 4 mV per volt of VCC at tt, against 67 mV per volt
for the earlier bandgap tap, which read 0.880 to 0.885 V at every corner and temperature. VGV
is lower at fast and higher at slow because the PTAT current follows the HBT corner, which
moves both bands the way the margins need.

Scratch copies of the tune deck with an ideal source adding 30 mV to VGV
(``build/scratch/vgv/fast0_p30`` and ``slow85_p30``) gave the sensitivity of each band end.
The low end at fast and 0 C (VTUNE 1.7 V) moves 0.015 GHz per 10 mV of VGV and flattens as the
cells go deeper into inversion. The high end at slow and 85 C (VTUNE 0.5 V) moves 0.038 GHz per
10 mV. With the PTAT VGV the tune bench reads:

.. list-table::
   :header-rows: 1

   * - Run
     - VGV
     - f_lo_ghz
     - f_hi_ghz
     - vox_peak_v
     - Sign changes
   * - fast, 0 C, earlier VGV (``build/sim/vbh048_tune_fast0``)
     - 0.880 V
     - 78.72
     - 87.74
     - 0.975 V
     - 0
   * - fast, 0 C, 37 kohm (``build/sim/vgvptat_tune_fast0``)
     - 0.711 V
     - 78.57
     - 86.95
     - 1.165 V
     - 0
   * - fast, 0 C, 36 kohm (``build/sim/vgv36k_tune_fast0``)
     - 0.693 V
     - 78.56
     - 86.86
     - 1.190 V
     - 0
   * - slow, 85 C, earlier VGV plus 30 mV (``build/scratch/vgv/slow85_p30``, VTUNE 0.5 V only)
     - 0.910 V
     -
     - 81.36
     - 0.536 V
     -
   * - slow, 85 C, 37 kohm (``build/sim/vgvptat_tune_slow85``)
     - 0.959 V
     - 73.73
     - 81.55
     - 0.822 V
     - 0
   * - slow, 85 C, 36 kohm (``build/sim/vgv36k_tune_slow85``)
     - 0.935 V
     - 73.65
     - 81.45
     - 0.855 V
     - 0

The first cut used 37 kohm, which left margins of 0.43 GHz at fast and 0 C and 0.55 GHz at slow
and 85 C. By the measured sensitivities 36 kohm evens them, and the runs read 0.44 and 0.45 GHz,
against about 0.25 GHz each with the earlier VGV. The whole-circuit run with the 37 kohm PTAT VGV (``signoff sim signoff/snapquad.toml quad --corner
tt,slow,fast --samples 0 --out build/sim/vgvptat_quad_tsf``) reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - f_ghz
     - 80.64
     - 80.11
     - 80.52
   * - vce_peak_v
     - 1.387
     - 1.313
     - 1.474
   * - vbc_fwd_peak_v
     - 0.323
     - 0.359
     - 0.296
   * - vox_peak_v
     - 0.570
     - 0.550
     - 0.602
   * - voxhv_peak_v
     - 2.817
     - 2.706
     - 2.959
   * - t_bias_ns and t_settle_ns
     - 0.236 and 1.08
     - 0.252 and 1.23
     - 0.263 and 0.84
   * - power_mw
     - 165.5
     - 152.9
     - 179.1
   * - p160_dbm
     - -10.17
     - -14.16
     - -8.31

The 36 kohm value was not rerun in the whole circuit. Its VGV is 3% lower than in that run,
and vox_peak_v there reads at most 0.602 V. The 160 GHz output at slow reads 0.25 dB less than
without the PTAT VGV (``build/sim/vbh048_quad_tsf``). The slow tune runs read 0.391 V of
base-collector forward voltage, as the run without the PTAT VGV did (``build/sim/t1125_slow85``). The tune bench was run at fast and 0 C and at slow and
85 C only, and the mismatch run at slow was made before this change, which moves every later
mismatch draw.

160 GHz cascodes with the narrower coils
----------------------------------------

The narrower coils (0.61 coupling) raise the 160 GHz swing at the transformer, and with it the
cascodes' peak at fast and 0 C. The tune bench there read 1.645 V with VBH at VCC - 0.58 V
(``build/sim/v6_fast0``, a scratch rerun writing every node puts the peak on the cascodes at
0.14 ns) and 1.608 V with VBH at VCC - 0.48 V (a clone of the tree with that change,
``build/sim/t_fast0``), against 1.480 V with the earlier coils. Typical at 0 C reads 1.380 V
(``build/sim/t_tt0``). The cascode bases still sit a fixed distance below VCC while the
cascodes' Vbe rises in the cold, so the next attempt is a cascode base that follows a Vbe over
temperature. The coils stay, because they carry the 160 GHz row at slow, and the tune row on
the collector-emitter voltage stays open.

Crossed corners
---------------

``make crossings`` ran the quad and stab benches once at typical and four crossings of the
locked corners, nominal devices, on commit 1681e01 (``signoff run
crossings/snapquad_crossings.toml``, table in ``build/signoff/snapquad_crossings/spec/table.md``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_ghz (VTUNE)
     - p160_dbm
     - t_settle_ns
     - vce_peak_v
     - vbc_fwd_peak_v
   * - tt
     - 80.13 (1.27 V)
     - -8.2
     - 1.09
     - 1.387
     - 0.323
   * - slow HBT and MOS, fast passives, 2.375 V, 0 C
     - 79.59 (1.28 V)
     - -15.0
     - 1.73
     - 1.312
     - 0.303
   * - fast HBT and MOS, slow passives, 2.625 V, 85 C
     - 80.58 (1.29 V)
     - -4.4
     - 0.97
     - 1.471
     - 0.354
   * - fast, 2.375 V, 85 C
     - 79.28 (1.39 V)
     - -6.4
     - 0.87
     - 1.333
     - 0.320
   * - slow, 2.625 V, 0 C
     - 80.26 (1.19 V)
     - -11.5
     - 1.21
     - 1.451
     - 0.337

Every crossing oscillates in quadrature (0.058 degrees at worst), stays in the 79 to 81 GHz
band with the VTUNE that its own search finds, starts within 1.73 ns and keeps both buffers
stable (mu 1.039 at worst). The 160 GHz output misses -14 dBm with slow transistors and fast
passives (-15.0 dBm). There the transistors give the least second harmonic, while the smaller
capacitors move the input match's resonance up and away from 160 GHz. The case is listed in
``signoff/pending`` until the match is centred for it. With the larger buffer pair and the lower reflected load
(see "Smaller collector swing in the 160 GHz buffer"), ``make crossings`` on commit 1561744
reads -14.99 dBm there and meets every other crossing row: 79.34 to 80.65 GHz, start-up within
1.75 ns, 1.471 V, 0.355 V and mu 1.056 at worst.

A scratch clone with the VBH top resistor cut further, from 1.56 to 1.2 kohm, raised the cascode
bases again. The tune bench at fast and 0 C then read 1.585 V of collector-emitter voltage but
0.361 V of base-collector forward voltage, against 1.606 and 0.340 V (``build/sim/t_fast0`` in
that clone), and the quad run at fast was unchanged (1.474 V, -5.96 dBm). A cascode's peak
collector-emitter voltage and its peak base-collector forward voltage add up to twice the
collector swing plus its Vbe, whatever its base voltage. Here they add up to 1.95 V, while the
two rows allow 1.9 V, so no cascode base voltage meets both at fast and 0 C. The collector swing
itself has to fall there, for example through a buffer gain that does not rise in the cold.

With the whole circuit on the extracted core (configuration of commit 311cab6, HBT units apart),
``make crossings`` on commit 092c855 keeps every crossing in quadrature (0.075 degrees at
worst), starts within 1.64 ns, and meets the device-voltage rows (1.474 V, 0.355 V, 0.63 V of
gate voltage) and stability (mu 1.0565) at every crossing. The band misses at all five, 73.99
to 76.94 GHz, as at the locked corners (see "Band on the extracted core"), and the 160 GHz
output misses with slow transistors and fast passives at -15.74 dBm, where the slow run sits
furthest under 80 GHz. Both stand in ``signoff/pending``.

Frequency still drifting when the quad window is taken
------------------------------------------------------

The waveforms of the nominal quad run at typical in the CI run of commit 1681e01 show clean
sinusoids in the order I+, Q+, I-, Q- from about 1.25 ns, 29 mV peak at the outputs, and the
supply current at 66 mA from 0.6 ns on. The frequency is not settled, though. Counted over
0.2 ns stretches it reads 79.40 GHz at 1.5 ns, 79.79 at 2.0 ns, 80.03 at 2.5 ns and 80.29 GHz
at 2.95 ns (slow 79.56 to 79.92, fast 79.35 to 80.05), while VBN and the supply current stay
within 0.1% and the tank's DC level rises by 15 mV. This drift is also why the recorded run
reads 0.9 to 1.5 GHz above the EN-high search runs.

Two scratch clones of commit 1c204b4 found the source. Their quad decks hold EN high to 5.5 ns
and 8 ns and save VGV, VTUNE and the nodes of the ring element on B_QN. The table gives 0.1 ns
averages at typical with nominal devices, and the frequency counted over 0.3 ns from each time.

.. list-table::
   :header-rows: 1

   * - Time
     - VGV
     - VTUNE pin
     - Ring well
     - Frequency
   * - EN low
     - 0.778 V
     - 1.263 V
     - 1.258 V
     -
   * - 1.0 ns
     - 0.838 V
     - 1.313 V
     - 1.335 V
     - 77.83 GHz
   * - 2.0 ns
     - 0.879 V
     - 1.294 V
     - 1.306 V
     - 79.82 GHz
   * - 3.0 ns
     - 0.879 V
     - 1.279 V
     - 1.283 V
     - 80.19 GHz
   * - 4.0 ns
     - 0.878 V
     - 1.273 V
     - 1.275 V
     - 80.31 GHz
   * - 5.0 ns
     - 0.877 V
     - 1.271 V
     - 1.271 V
     - 80.34 GHz

As the swing grows, the ring cells rectify part of it. Their gates lift VGV by 0.1 V within
1.5 ns, and their wells push about 40 uA into the VTUNE pin, which lifts the pin 40 mV above its
source through the testbench's 1 kohm. VGV then holds, because 36 kohm with 0.6 pF relaxes over
about 20 ns, while the pin and the wells relax with a time constant near 1 ns. The later rise of the
frequency follows the pin, 23 mV down from 2 to 5 ns at about -16 GHz/V. In the run that held
VGV with an ideal source at 0.781 V, the frequency peaked at 79.14 GHz at 2 ns and then fell to
78.53 GHz at 7.5 ns. In the free run it settled at 80.34 GHz near 5 ns and fell by 0.03 GHz
over the next 2.5 ns, as VGV relaxes. The quad window at 2.7 to 3.0 ns therefore reads about
0.2 GHz below the settled frequency. A PLL's loop filter holds VTUNE
with a capacitor, so the pin's own excursion will be smaller there than with the 1 kohm source
of the testbench. The running VGV sits 0.1 V above the DC value given in the section on VGV's
temperature slope. The tune bench reads its frequencies with the ring swinging as well, so its
band ends include the lift.

After EN falls at 3.0 ns the outputs still carry 14 mV 0.7 ns later and the supply current is
near 43 mA, which is the off_settle row's miss seen in the waveform. The largest
collector-emitter voltage of the run, 1.387 V, comes with EN low before the first edge, and in
operation the peaks stay near 1.28 V.

Smaller collector swing in the 160 GHz buffer
---------------------------------------------

The cascode base cannot hold both device rows at fast and 0 C (see "Crossed corners"), so the
160 GHz collector swing itself was reduced. The buffer's swing was first measured on scratch
clones of the tree whose benches also write the buffer's nodes. The fast figures are from the
tune bench at VTUNE 0.5 V alone (``build/scratch/meas/build/sim/m_tune_fast0``), the slow
figures from the quad bench with nominal devices (``build/scratch/meas/build/sim/m_quad_slow``).
Amplitudes are per side, from the differential waveform.

.. list-table:: 160 GHz buffer before the change, 0 C
   :header-rows: 1

   * - Figure
     - Fast, VTUNE 0.5 V (86.5 GHz)
     - Slow, quad (79.9 GHz)
   * - Cascode collector swing, start-up overshoot (0.13 ns at fast)
     - 0.536 V
     - 0.118 V
   * - Cascode collector swing, steady
     - 0.474 V
     - 0.116 V
   * - 2f at CM_I and CM_Q, steady
     - 58.1 mV
     - 23.3 mV
   * - 2f at the pair's bases, steady
     - 31.1 mV
     - 13.5 mV
   * - Voltage gain, bases to collectors
     - 15.3
     - 8.6
   * - Pair current
     - 14.6 mA
     - 12.4 mA
   * - Cascode collector-emitter peak, overshoot and steady
     - 1.606 V and 1.544 V
     - 1.311 V and 1.257 V

The steady swing at fast is 4.1 times that at slow (12.2 dB). The input accounts for 7.2 dB of
it, almost all from the core's second harmonic at CM_I and CM_Q (7.9 dB), and the buffer's
gain for 5.0 dB. A scratch bench of the buffer and transformer alone, driven at CM_I and CM_Q
through the emitter capacitors and loaded with the wire estimates of the top netlist
(``build/scratch/hb``), reproduces both gains within 0.4 dB. On it the gain at fast hardly
moves between 160 and 173 GHz and moves by 0.5 dB with the pair current. At 2.375 V, fast HBTs
with slow passives give a gain of 15 and slow HBTs with fast passives a gain of 9. The gain
therefore rises at fast because the HBTs are faster. Emitter degeneration, which would act on
the gain share alone, was not tried.

A current-driven load delivers the swing squared over the reflected resistance, so a lower
reflected resistance with more current gives the same power from a smaller swing. The
following changes were made:

- transformer secondary from 2 x 18 pH to 2 x 30 pH (84 pH for the whole winding, same Q)
- input pair from Nx=6 at 14 mA to Nx=7 at 19 mA at typical (tail 2 x 25 ohm)
- cascodes from Nx=3 to Nx=4, which keeps them at 2.5 mA a unit at fast
- match coils from 40 to 37 pH, for the larger pair's input capacitance
- VBH top resistor from 1.56 to 1 kohm, which raises the cascode bases by 41 mV at fast and
  0 C (VCC - 0.16 V) and spends part of the margin won on the base-collector row

Scratch clones at the same two conditions chose the sizes:

.. list-table:: Candidates, scratch clones (``build/scratch/<clone>/build/sim``)
   :header-rows: 1

   * - Clone
     - Change
     - p160 at slow
     - Swing at fast, overshoot
   * - meas
     - none
     - -12.47 dBm
     - 0.536 V
   * - a1
     - 2 x 26 pH, 15 mA
     - -12.78 dBm
     - 0.428 V
   * - cB
     - 2 x 23 pH, 16 mA
     - -12.47 dBm
     - not run
   * - cA
     - a1 with 36 pH match coils
     - -12.73 dBm
     - not run
   * - cC
     - 2 x 27 pH, 18 mA, Nx=4 cascodes
     - -12.62 dBm
     - 0.436 V
   * - cF
     - cC with Nx=7 pair, 19 mA, 37 pH match coils
     - -12.27 dBm
     - 0.454 V
   * - cG
     - cF with 2 x 30 pH
     - -12.34 dBm
     - 0.430 V

The match coils were left at 40 pH in a1 because 36 pH gained only 0.05 dB there (cA). The
larger pair needs the smaller coil, which gains 0.2 dB at slow with the Nx=7 pair (cF against
cC). cG was adopted. With its base raised, the scratch tune run reads a 0.430 V overshoot and
0.381 V steady swing at fast and 0 C, 20% less than before, with the cascodes at 1.467 V
collector-emitter and 0.285 V base-collector forward
(``build/scratch/meas/build/sim/m_final_tune_fast0``).

.. list-table:: Runs of the adopted change
   :header-rows: 1

   * - Run
     - Figure
     - Reads
   * - ``signoff sim signoff/snapquad.toml tune --corner fast --at temp=0 --out build/sim/hbuf_tune_fast0``
     - vce_peak_v, vbc_fwd_peak_v, vox_peak_v
     - 1.467 V (1.606 V before), 0.302 V, 1.190 V
   * - same
     - f_lo_ghz, f_hi_ghz, tuning slope
     - 78.32 GHz, 86.42 GHz, no sign change
   * - ``signoff sim signoff/snapquad.toml quad --corner tt,slow,fast --samples 0 -j 1 --out build/sim/hbuf_quad_tsf``
     - p160_dbm at tt, slow and fast
     - -8.15, -12.34 and -5.95 dBm
   * - same
     - vce_peak_v at tt, slow and fast
     - 1.387, 1.313 and 1.476 V
   * - same
     - vbc_fwd_peak_v at tt, slow and fast
     - 0.323, 0.359 and 0.296 V
   * - same
     - f_ghz at tt, slow and fast
     - 80.16, 79.80 and 80.00 GHz
   * - same
     - power_mw at tt
     - 177.2 mW
   * - same
     - t_bias_ns, t_settle_ns and off_settle_ns at slow
     - 0.249 ns, 1.31 ns, 0.679 ns
   * - ``signoff sim signoff/snapquad.toml stab --corner tt,slow,fast -j 1 --out build/sim/hbuf_stab_tsf``
     - mu_min at tt, slow and fast
     - 1.060, 1.063 and 1.057
   * - ``signoff sim signoff/snapquad.toml quad --corner slow --samples 10 -j 2 --out build/sim/hbuf_quad_slow_mc``
     - p160_dbm over ten seeds at slow
     - -14.55 dBm (sample 10) and -14.46 dBm (sample 9), the others -13.53 to -11.81 dBm
   * - same
     - vce_peak_v, vbc_fwd_peak_v and t_bias_ns over ten seeds at slow
     - 1.311 to 1.321 V, 0.348 to 0.370 V, 0.242 to 0.252 ns
   * - same
     - phase_err_deg, amp_spread_db and t_settle_ns over ten seeds at slow
     - 0.49 to 2.66 deg, 0.17 to 0.46 dB, 1.16 to 1.64 ns

The tune row on the collector-emitter voltage is met at fast and 0 C with 33 mV to spare, and
the base-collector row there reads 0.302 V at 0.13 ns on a device other than the cascodes,
which reach 0.285 V. The 160 GHz output gains 0.13 dB at slow with nominal devices. Over the
ten seeds at slow its worst seed reads -14.55 dBm against -14.94 dBm in the CI run of commit
1681e01, but two seeds now miss -14 dBm instead of one, so the p160 row stays open. Sample 10 read
-13.66 dBm or more in that CI run, so some seeds lose output with this change. Which devices
make it lose was not found. The buffer's stability margin
grows, and power at typical rises by 11.7 mW, to 177.2 mW.

Note that the raised cascode bases move the largest collector-emitter voltage of the nominal
quad run at fast to the idle buffer pair 0.7 ns after EN falls (1.476 V at 3.70 ns), while the
bases are still high and the pair's current has stopped. It was 1.474 V, with EN low before the
first edge. The quad run at fast with mismatch was not run with this change, and the worst seed
read 1.496 V before it. With EN low the VBH diode now carries about 1.6 mA, which raises the
EN-low supply power at slow from 10.08 to 10.86 mW. The tune bench was run at fast and 0 C
only.

The scratch bench also shows that a smaller primary, 2 x 44 pH instead of 2 x 47 pH, keeps the
output at slow and lowers the swing at fast by another 4%. It was not tried in the whole
circuit.

The stability bench still set the cascode bases from VCC - 0.58 V, the level before the two
VBH changes. It now uses VCC - 0.37 V, and reads mu 1.060, 1.063 and 1.057 at tt, slow and fast
(``signoff sim signoff/snapquad.toml stab --corner tt,slow,fast --out build/sim/stab_vbh037``).

Bench time over the CI budget
-----------------------------

The clean-clone CI run of commit 9928cca took 37 minutes on 8 cores, against 30. Its CPU table
also read low, because only the recorded run of each quad deck printed its analysis time, and
the two VTUNE search runs before it were not counted. Timed by hand on the typical deck, the
search runs take about 40% of a quad run's CPU time. Each search run now prints its own time.

Three ways to make a quad run cheaper were measured on scratch clones of commit 1c204b4 at
typical with nominal devices.

.. list-table::
   :header-rows: 1

   * - Change
     - Time points
     - CPU of the recorded run
     - f_ghz
   * - as built, 0.2 ps steps, noise held 0.5 ps (CI run of commit 9928cca)
     - 21985
     - 173 s
     - 80.135
   * - 0.25 ps or 0.5 ps steps
     - 44839 and 44183
     - 230 and 235 s
     - 80.025
   * - noise held 1 ps, 0.2 ps steps
     - 32908
     - 200 s
     - 80.024
   * - noise held 2 ps, 0.25 ps steps
     - 26417
     - 194 s
     - 80.065
   * - 0.1 ps steps
     - 59229
     - 288 s
     - 80.010
   * - the KLU solver (``.options klu``)
     - 21982
     - 123 s
     - 80.135

The scratch runs shared the machine with other runs, so their CPU times compare within a few
percent only. Longer steps gave more time points, not fewer, because the noise sources put a breakpoint every
0.5 ps and the step after each breakpoint restarts small. A held-noise step of 1 or 2 ps did not
help either. The KLU solver gave the same figures to five digits (VTUNE 1.27005 V,
80.1347 GHz, 0.05599 degrees, -8.1744 dBm) in 29% less CPU at typical and 39% less at fast.
The benches now run on KLU. ngspice 45 has no noise analysis with KLU, so the phase-noise bench
switches to Sparse for its `.noise` line, and reads the same tank noise as before
(4.833e-22 against 4.834e-22 A2/Hz). The tune, skew, stability and core benches read the same
figures on KLU as on Sparse (``build/sim/klu_tune_tt0``, ``klu_skew``, ``klu_stab`` and
``klu_core``).

The 0.1 ps run reads 0.125 GHz lower than the 0.2 ps bench, so the bench's frequencies carry
about +0.15% of integration error, which the tune rows' margins of about 0.4 GHz absorb. The
same run reached the settled phases 0.65 ns sooner at typical, so the 0.2 ps bench is the
slower of the two in start-up.

The clean-clone run of ``.ci/run`` on commit f93f86a took 26.5 minutes on 8 cores, with
167 CPU minutes of benches counted the new way. Its longest quad run took 4.0 CPU minutes and
its longest tune run 6.3.

Whole circuit on the extracted core
-----------------------------------

For the runs below, commit 92b3854 put the whole circuit of ``signoff/snapquad.toml`` on the
drawn core's extraction and took the seven estimated wire loads on the core's nets (the four
bases, P, CM_I and CM_Q) out of ``spice/snapquad.spice``. Its circuits are those of commit
1681e01. Magic writes each ring cell of w=11.25 um and ng=10 as ten
single-finger devices of 1.125 um, 400 in all, and puts the whole shared diffusion's area and
perimeter on one finger per element. Simulated that way, each finger gets the gate capacitance
and gate resistance of a one-finger RF device, and one quad run on it takes about 41 CPU
minutes (snapquad overview, Drawn core).
``layout/merge_fingers.py`` (``make pex-merged``, after ``make pex``) therefore reads Magic's
netlist and writes ``build/extracted/snapquad_core_merged.spice``. Parallel single fingers with
the same four nets, model, length and finger width are merged in tens into devices of w=11.25 um
and ng=10. Their junction areas and perimeters are summed over each shared diffusion and spread
evenly over its merged devices, so the drawn totals are kept and no device is left with as=0,
for which the kit's model would compute areas of its own. Every parasitic capacitor and every
other device is kept as extracted, and any set that is not a whole number of devices is kept as
it is and printed. On the core it merges all eight sets of 50 fingers into 40 devices and keeps
526 capacitors. The configuration of that commit named the merged netlist as the core's
``extracted`` netlist, and signoff matched it against the schematic before each run.

Every run below is at nominal devices. The schematic figures are those of the CI run of commit
1681e01 (snapquad overview, Results), and for the nominal quad run at tt the tt row of the
crossed corners on the same commit. Both have 3 fF of estimated wire at each base.

.. list-table:: Core bench at tt, VTUNE 1.1 V, each base
   :header-rows: 1

   * - Core netlist
     - Run
     - Capacitance
     - Conductance
   * - Schematic, no wire load
     - ``build/sim/pex_core_schematic_tt``
     - 46.48 fF
     - 2.076 mS
   * - Merged
     - ``build/sim/pex_core_merged_tt``
     - 58.77 to 58.81 fF
     - -0.991 to -1.003 mS
   * - Magic's single fingers
     - ``build/sim/pex_core_magic_tt``
     - 65.78 to 65.82 fF
     - -0.773 to -0.784 mS

The runs are ``signoff sim signoff/snapquad_core.toml core --corner tt`` on Magic's netlist,
with ``--schematic`` for the schematic, and on a scratch copy of that configuration under
``build/configs/`` that names the merged netlist. The merge takes 7.0 fF off each base. The
drawn core still adds 12.3 fF at each base over its schematic, or 9.3 fF over the schematic with
its estimated wire, and its bases present about 3 mS less conductance. The four bases agree
within 0.041 fF on both extractions.

.. list-table:: Quad runs, ``signoff sim signoff/snapquad.toml quad --corner tt,slow,fast --samples 0 -j 2 --out build/sim/pex_quad``
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - f_ghz (vtune_v)
     - 78.95 (1.258 V)
     - 78.97 (0.500 V)
     - 79.42 (1.621 V)
   * - Schematic
     - 80.13 (1.27 V)
     - 79.86 (1.19 V)
     - 79.91 (1.39 V)
   * - phase_err_deg
     - 0.074 (+0.018)
     - 0.063 (+0.008)
     - 0.062 (+0.008)
   * - p160_dbm
     - -6.43 (+1.8 on -8.2)
     - -10.42
     - -4.56
   * - t_settle_ns
     - 0.81 (-0.28 on 1.09)
     - 1.06
     - 0.73
   * - vce_peak_v
     - 1.387 (0.000)
     - 1.313
     - 1.467
   * - vbc_fwd_peak_v
     - 0.323 (0.000)
     - 0.359
     - 0.296
   * - h2_dbc
     - -21.9 (+4.2)
     - -24.2 (+4.1)
     - -19.75 (+4.0)
   * - CPU time
     - 3.22 min
     - 3.24 min
     - 3.48 min

The overview gives the schematic's p160_dbm, t_settle_ns, vce_peak_v and vbc_fwd_peak_v at slow
and fast only as ranges over ten seeds (-14.9 to -12.1 and -7.5 to -5.2 dBm, 1.16 to 1.65 ns at
slow, 1.328 and 1.496 V, 0.370 and 0.306 V at worst), and the nominal extracted figures lie
inside or above them. The three quad runs took 9.9 CPU minutes in all, the VTUNE search runs
included.

.. list-table:: Tune and skew runs
   :header-rows: 1

   * - Run
     - Extracted core
     - Schematic
   * - ``tune --corner fast --at temp=0``, ``build/sim/pex_tune_fast_0``
     - 80.02 to 82.59 GHz, vce_peak_v 1.618
     - 78.3 to 86.5 GHz, 1.606
   * - ``tune --corner slow --at temp=85``, ``build/sim/pex_tune_slow_85``
     - 75.42 to 77.70 GHz
     - 73.6 to 81.4 GHz
   * - ``skew --corner tt``, ``build/sim/pex_skew_tt``
     - 2.43 deg at 1.00 V
     - 1.53 deg

The tune runs took 4.6 and 3.0 CPU minutes and the skew run 3.1. On the extracted core the
function rows, the skew row, the device-voltage rows and the 160 GHz output hold at nominal
devices. The quad band
misses at tt (78.95 GHz) and at slow (78.97 GHz, with VTUNE at its 0.5 V end), h2_outputs misses
at fast (-19.75 dBc against -20), tune_low misses at fast and 0 C (80.02 GHz against 79.0) and
tune_high at slow and 85 C (77.70 GHz against 81.0). The tuning range
has shrunk from 8.2 to 2.6 GHz at fast and 0 C and from 7.8 to 2.3 GHz at slow and 85 C. The model bench at tt (``signoff sim signoff/snapquad.toml model --corner tt
--out build/sim/pex_model_tt``, 12.3 CPU minutes) meets model_freq (0.020%, against 0.17% on the
schematic) but its tuning curve spans 77.88 to 80.33 GHz (75.9 to 84.0 GHz on the schematic),
so model_tune_high misses. The mismatch rows and the other four tune conditions were not run on
the extracted core.

The tank bench (``signoff sim signoff/snapquad.toml tank --corner tt``) shows where the band
went. Its core share at VTUNE 0.5 and 1.7 V reads 59.97 and 77.94 fF on the schematic
(``build/sim/pex_tank_schematic_tt``) but 70.42 and 75.88 fF on the merged extraction
(``build/sim/pex_tank_tt``). The layout adds 10.5 fF at the high end of the band, and the
ring's swing over VTUNE falls from 18.0 to 5.5 fF, which lifts the low end. Scratch copies of the
configuration under ``build/configs/`` separate the causes:

.. list-table:: Core share of the tank at tt
   :header-rows: 1

   * - Core netlist
     - Run
     - VTUNE 0.5 V
     - VTUNE 1.7 V
   * - Schematic
     - ``build/sim/pex_tank_schematic_tt``
     - 59.97 fF
     - 77.94 fF
   * - Merged
     - ``build/sim/pex_tank_tt``
     - 70.42 fF
     - 75.88 fF
   * - Merged, no areas on the ring cells
     - ``build/sim/pex_tank_variant_noareas_tt``
     - 70.42 fF
     - 75.88 fF
   * - Merged, gate-to-well wiring removed
     - ``build/sim/pex_tank_nogatewell_tt``
     - 63.55 fF
     - 69.43 fF
   * - Merged, pre_layout=1 on the ring cells
     - ``build/sim/pex_tank_variant_prelayout1_tt``
     - 82.63 fF
     - 98.11 fF
   * - Magic's single fingers
     - ``build/sim/pex_tank_magic_tt``
     - 81.60 fF
     - 96.06 fF

Magic writes pre_layout=0 on every ring finger, which tells the kit's model that the
extraction holds the gate's overlap and fringe. In the kit's RF parameter set the charge-length
offset dlq, the overlap lov and the fringe cfrw depend on pre_layout, and dlq also on whether
the device has fewer than three fingers. At the ring's 0.13 um length and ng=10, pre_layout=0
leaves only a third of the schematic's capacitance swing, while one-finger devices and ng=10
devices with pre_layout=1 keep most of it. The extracted gate-to-well wiring (12.1 fF on each
group) is fixed capacitance and moves both ends by 6.4 to 6.9 fF. The junction areas have no
effect, because every ring cell has its drain, source and bulk on the well. The merge keeps
pre_layout=0 as Magic wrote it. Which of these settings describes the drawn cell must be
settled on the kit's model before the band can be judged on the extracted core, so no circuit
was changed for the missed rows.

The two circuit faults in ``signoff/snapquad.toml`` (sense_ring_lagging and ring_well_on_vgv)
patch the schematics of the core and of its ring element only. With the core on its extraction,
signoff refuses the merged netlist as an extraction of the patched cell, so the row gives no
value and the fault is not caught. This was seen with ``signoff sim signoff/snapquad.toml quad
--corner tt --samples 0`` in a patched scratch copy under ``build/faultcopy``. Both faults need
the same slip in the layout scripts, with a build step that remakes the merged netlist, before
they can be caught on the extracted core.

The configuration was then put back on the core's schematic with its estimated wire loads, and
``make pex-merged`` stays as a target of its own. Two things must come first. The band on the
extracted core turns on the kit's pre_layout and finger-count terms, which no run here has
settled, and the two circuit faults need their layout slips. The item stood in
``signoff/pending``. Commit 311cab6 has since put the whole circuit on the merged extraction
for good, with the ring in the kit's pre-layout description and both circuit faults planted in
the layout scripts as well as in the schematics (the sections below).

The kit's multi-finger scaling in RF mode is itself disputed upstream. A pull request to the
IHP Open PDK, "Fix bug in RF MOS model geometry scaling" (closed unmerged), reports that
rfmode=1 devices with several fingers behave unlike the same fingers in parallel and proposes
to pass every finger as a multiplier. The reply in that thread holds that the PSP model takes
its finger count and its multiplier separately by design. The ring uses rfmode=1 at ng=10 in
the schematic, so its tuning swing rests on the same terms, and a test of the kit's ring cell
against one-finger devices in parallel at both pre_layout values would settle which description
to sign off on.

A scratch deck of one cell group (50 fingers of 1.125 um at 0.13 um, rfmode=1, gate at 0.88 V
with a small-signal source, drain, source and bulk on the well) read the capacitance at 80 GHz
in the four descriptions, at typical and 27 C.

.. list-table:: One ring cell group, gate to well at 80 GHz
   :header-rows: 1

   * - Description
     - Well at 0.5 V
     - 1.1 V
     - 1.7 V
   * - Five devices of ng=10, pre_layout=1 (the schematic)
     - 59.9 fF
     - 67.1 fF
     - 94.1 fF
   * - Five devices of ng=10, pre_layout=0 (the merged extraction)
     - 38.7 fF
     - 43.2 fF
     - 49.0 fF
   * - Fifty devices of ng=1, pre_layout=1
     - 105.2 fF
     - 109.5 fF
     - 159.1 fF
   * - Fifty devices of ng=1, pre_layout=0 (Magic's fingers)
     - 61.1 fF
     - 63.6 fF
     - 92.7 fF

The same drawn fingers span 39 to 159 fF depending on how the kit's model is called, and the
schematic's description lies near the one-finger description with pre_layout=0. The ring's tuning and the band on the
extracted core therefore hang on a model question that the kit does not settle, and a measured
C-V of the cell (or the kit's owner's word on the RF wrappers) is needed before the band can be
trusted to better than these spreads. The next section gives the choice that the sign-off makes
in the meantime and its reason.

The ring's description on the extracted core
--------------------------------------------

Magic writes pre_layout=0 on every ring finger. In the kit's RF parameter set for the lv pmos,
pre_layout=0 shortens the charge length dlq by 30 nm and each overlap lov by 8.85 nm, on top
of an RF offset of -20 nm for three fingers or more, so at the ring's 0.13 um gate the offsets
are the size of the channel. Scratch decks of one cell group (fifty 1.125 um fingers as five
ng=10 devices, rfmode=1, gate at 0.88 V with a small-signal source, drain, source and bulk on
the well, typical, 27 C, read at 80 GHz; run here with ngspice and not kept) give the gate
length at which the two descriptions part:

.. list-table:: One ring cell group against gate length, well at 0.5 / 1.1 / 1.7 V
   :header-rows: 1

   * - Gate length
     - pre_layout=1
     - pre_layout=0
     - Q at 1.4 V, pre_layout=1 / 0
   * - 0.13 um (as built)
     - 59.9 / 67.1 / 94.1 fF
     - 38.7 / 43.2 / 49.0 fF
     - 3.5 / 8.5
   * - 0.15 um
     - 59.3 / 66.7 / 107.8 fF
     - 39.6 / 44.5 / 67.7 fF
     - 2.5 / 4.4
   * - 0.16 um
     - 59.1 / 66.5 / 112.9 fF
     - 39.4 / 44.5 / 75.9 fF
     - 2.2 / 3.4
   * - 0.18 um
     - 58.9 / 66.3 / 119.4 fF
     - 38.9 / 44.1 / 89.3 fF
     - 1.9 / 2.3
   * - 0.20 um
     - 58.7 / 66.1 / 121.8 fF
     - 38.6 / 43.8 / 97.9 fF
     - 1.8 / 1.9

From 0.2 um on the two descriptions differ by a fixed 20 fF and agree on the swing; at 0.13 um
pre_layout=0 keeps a third of it. The drawn gate gives a bound: the group's channel, 50 x
1.125 um x (0.13 - 2 x 0.025) um = 4.5 um2 at the kit's 1.97 nm oxide (17.5 fF/um2), holds about
78 fF in strong inversion before its overlaps. pre_layout=0 gives 49 fF at 1.7 V with the
overlaps included, less than the drawn channel alone holds, while pre_layout=1 gives 94 fF,
the channel and its overlaps. The merged extraction therefore carries pre_layout=1 on the
ring's cells (``make pex-merged`` runs ``layout/merge_fingers.py --pre-layout 1``), the
description that the schematic uses.

The pre-layout description also estimates the gate's fringe to its own contacts, which an
extraction can hold a second time. Magic's extraction of the kit's pmos cell alone (w=11.25 um,
l=0.13 um, ng=10, the ring's fingers; a scratch extraction with the kit's magicrc, not kept)
holds 0.044 fF of gate-to-diffusion and gate-to-well coupling a finger, 2.2 fF a group, so the
two overlap by at most that much. The other 9.9 fF of the 12.1 fF that the core's extraction
puts between each group's gate and well is the element's own routing: each row's gate strap
and poly bar lie 0.225 um from the next row's diffusion strap.

Circuit faults on the extracted core
------------------------------------

Both circuit faults of ``signoff/snapquad.toml`` now carry the same slip in the schematic and in
the layout script, and their build step (``make -B pex-merged``) draws, extracts and merges the
planted copy, so signoff accepts the copy's extraction. sense_ring_lagging turns the four halves'
names round in ``layout/snapquad_core.py`` as well as the ring's connections in
``spice/snapquad_core.spice``. In a planted scratch copy of commit 5fe9c8b with the
configuration of commit 311cab6, ``signoff sim signoff/snapquad.toml quad --corner tt --samples
0`` read a phase error of 179.97 degrees, so function_typ catches it on the extracted core.

ring_well_on_vgv leads the element's well resistor to the VGV pin in ``layout/snapquad_var.py``
as in ``spice/snapquad_var.spice``, and leaves the VTUNE pin without a lead. The drawn copy is
DRC-clean, and its model bench (``signoff sim signoff/snapquad.toml model --corner tt``) reads a
flat tuning curve at 74.46 GHz. That is inside model_tune_low's bound of 79 GHz, as the whole
band of the extracted core is, so the row does not go from pass to fail and the fault is not
caught while model_tune_high and the band rows miss. It stays in and is listed in
``signoff/pending``.

HBT units on the extracted core
-------------------------------

The first signoff run on the merged extraction (commit 311cab6, ten seeds a corner) read a phase
error of up to 6.36 degrees (slow sample 10), against 2.66 on the schematic, an amplitude spread
of up to 0.856 dB (fast sample 10) and a start-up of up to 3.58 ns (slow sample 10). Samples 7
and 10 read 5.1 to 6.4 degrees at every corner. Magic's own netlist holds the 72 drawn HBT units
one by one, but ``signoff extract`` writes the six parallel units of each core half as one
npn13g2 of nx=6. The kit draws one area error for each HBT instance whatever its Nx, so the
combined device draws the error of one unit where the six of the schematic average theirs: a
spread about 2.4 times larger, and the core HBTs were already the largest contributor to the
phase error (0.22 to 2.38 degrees on the schematic).

``layout/merge_fingers.py --schematic spice/snapquad_core.spice`` (in ``make pex-merged``) now
writes each combined HBT as the schematic's instances where the schematic has several on the
same four nets and their Nx add up, so each drawn unit draws its own error as in the schematic.
The tails, one instance of Nx=6 in the schematic drawn as six units, stay one device, as the
schematic has them. With the split, ``signoff sim signoff/snapquad.toml quad --corner tt
--samples 10 --out build/sim/split_mc_tt`` (netlists of commit 092c855) read 0.27 to 2.87
degrees, 0.10 to 0.55 dB and a start-up of 0.94 to 1.04 ns at typical, with VTUNE at its 0.5 V
end (75.4 GHz).

Band on the extracted core
--------------------------

Read as a tank of 50 pH a half, the tune bench at typical and 0 C gives the tank capacitance at
the two ends of VTUNE. The schematic (CI run of commit f93f86a, 76.2 to 84.2 GHz) holds 71.4 fF
at 0.5 V and 87.2 fF at 1.7 V, a ratio of 1.221. The merged extraction in the pre-layout
description (``signoff sim signoff/snapquad.toml tune --corner tt`` on the netlists of commit
311cab6, 69.98 to 75.34 GHz) holds 89.2 and 103.4 fF, a ratio of 1.159: the layout adds
17.8 fF at 0.5 V and 16.2 fF at 1.7 V. On the schematic, fast and 0 C runs 5.0 to 5.3% under
typical and 0 C in capacitance, and slow and 85 C 7.0 to 7.2% over it. Both tune rows hold
only if fast and 0 C at 1.7 V has (81/79)^2 = 1.051 times the capacitance of slow and 85 C at
0.5 V, which needs a ratio of about 1.188 at typical: the extracted core misses that by 0.03
before the band is centred at all.

The extracted capacitance near the tank: each base net holds 8.78 fF against the schematic's
3 fF estimate, 5.13 fF of it to VEE. Each ring group's gate holds 12.1 fF to its well (9.9 fF
of it the element's routing, the section above) and 4.7 to 5.3 fF to VEE through its Metal5
lead and its coupling's bottom plate. Both gate loads sit beside the cell group and take share
from its swing.

Attempts on scratch copies of commit 311cab6, each aimed at a named cause:

.. list-table::
   :header-rows: 1

   * - Change
     - Cause aimed at
     - Result at tt
   * - Tank coils at 41 pH a half (``spice/coils.py``)
     - the 17.8 fF that the layout adds
     - 79.68 GHz at VTUNE 1.27 V, but 17.6 mV at each output (24.5 mV before), p160 -16.1 dBm and
       t_settle 2.31 ns: the lower tank impedance costs the swing that p160 and start-up need
   * - Ring cells at 0.20 um, three a group in place of five at 0.13 um
     - the ring's share against the fixed capacitance, and the description's weight at 0.13 um
     - 79.69 GHz at VTUNE 1.11 V, 24.1 mV, p160 -9.88 dBm, t_settle 1.40 ns; but the tune bench
       loses the oscillation at VTUNE 1.4 V at 0 and 85 C, where the longer cells' Q falls to 1.8
       at the onset of inversion
   * - Bound, not a design: each group's gate-to-well routing cut to a fifth in the netlist
     - the element's routing
     - 71.21 to 77.25 GHz at 0 C, a ratio of 1.177, still under 1.188, with the band 6 GHz low

A budget of the extracted capacitance near the tank, one group of extracted capacitors taken
out of the merged netlist at a time (bounds, not designs; ``signoff sim signoff/snapquad.toml
tune --corner tt --at temp=0`` in scratch clones of commit c5f863b, with an unchanged clone as
the control):

.. list-table:: Band at typical and 0 C against the extracted capacitance near the tank
   :header-rows: 1

   * - Merged netlist
     - Band
     - Ratio of capacitance over VTUNE
     - Centre
   * - As extracted (control)
     - 70.04 to 75.39 GHz
     - 1.159
     - 72.7 GHz
   * - Each base net's capacitors scaled to the schematic's 3 fF estimate (8.78 fF extracted)
     - 71.61 to 77.36 GHz
     - 1.167
     - 74.5 GHz
   * - Each ring gate's capacitance to VEE removed (4.7 to 5.3 fF)
     - 71.45 to 77.31 GHz
     - 1.171
     - 74.4 GHz
   * - Each ring gate's capacitance to its well removed (12.1 fF)
     - 71.52 to 77.76 GHz
     - 1.182
     - 74.6 GHz

The ring's gate-to-well routing weighs most on the range, and each of the three moves the centre
by 1.7 to 1.9 GHz. If their effects add, the three together would reach a ratio of about 1.20,
over the 1.188 that the tune rows need, but none can be taken out whole. The band needs the
tank redone for the drawn parasitics: a larger ring share with less fixed capacitance beside
the groups, and the swing won back in the core within the power row, before the coils can be
shortened.

The signoff run of commit 092c855 (ten seeds a corner, HBT units split) gives the band as
signed off. The quad bench's search ends at VTUNE 0.5 V at every corner, at 73.88, 75.42 and
77.09 GHz (slow, tt, fast), and model_tune_high reads 75.18 GHz. The tune bench ran five of its
six conditions: 70.04 to 75.38 GHz at typical and 0 C, 69.29 to 74.78 at 85 C, 68.53 to 73.74
at slow and 0 C, and 71.78 to 77.22 and 71.10 to 76.76 at fast, 0 and 85 C. At slow and 85 C
the oscillation decays at VTUNE 1.4 V (the amplitude of the last 12 periods is 0.896 of the 12
before), so the tune rows give no value. The schematic sustained it in the CI run of commit
f93f86a, and 1.4 V is where the ring's Q is lowest (3.5 at typical in the table above); the
loss was not traced further. With the HBT units apart, the mismatch rows hold on the extracted
core: phase error 0.25 to 2.90 degrees (slow sample 8), amplitude spread 0.09 to 0.57 dB (fast
sample 3), start-up at slow 1.40 to 1.63 ns. p160 reads -14.56 dBm on slow sample 6, with the
slow runs at 147.8 GHz against the buffer's match at 160 GHz. The band rows, the tune rows and
p160 stay in ``signoff/pending``.

Waveforms of the typical quad run on the extracted core
------------------------------------------------------

The nominal quad run at typical of the CI run of commit 7d28781
(``build/signoff/snapquad/spec/quad/tt/quad.raw`` in that clone, VTUNE 0.5 V, 75.42 GHz): the four
bases sit at 2.293 to 2.295 V and swing 419.3 to 421.7 mV peak to peak in the last 0.3 ns before
EN falls, and OUT_IP swings 50.6 mV and the 160 GHz output 330 mV differential. The bases grow
from 7.4 mV peak to peak 0.8 ns after EN rises to 251 mV at 1.0 ns and full swing at 1.2 ns,
while the supply current rises only from 68.6 to 70.9 mA. The largest collector-emitter voltage
of any HBT is 1.210 V while the core runs, but 1.387 V before EN rises and 1.388 V during the
growth, so the vce rows at typical are set by the idle and starting circuit, not by the swing.
After EN falls the bases still swing 325 mV at 0.2 ns and 247 mV at 0.5 ns, with 60 and 50 mA
drawn: the turn-off miss is the core staying on, not the tank ringing down alone.

Fault build lost to a shared temporary file
-------------------------------------------

In the CI run of commit 6e3c01a the build of ring_well_on_vgv failed: KLayout could not load the
kit's PCells, because ``/tmp/bondpad_code_pre.py`` had gone (``build/signoff/snapquad/faults/
ring_well_on_vgv/build.log`` in that run's clone). signoff builds the planted copies at the same
time, and the kit's PCell library writes each preprocessed module into the temporary folder
under a fixed name and deletes it after loading, so two KLayout runs at once can remove each
other's file. Four KLayout runs of ``layout/snapquad_var.py`` at once, six times over, failed
3 times in 24 with the shared folder and never with a folder of their own. The Makefile now
gives each KLayout run its own temporary folder (``TMPDIR=$(mktemp -d)``).

VTUNE search landing on the steep part of the band
--------------------------------------------------

In the signoff run of commit 1561744 slow sample 10 ran at 75.53 GHz with VTUNE 1.404 V, while
the other slow samples found 1.175 to 1.205 V and ran at 79.69 to 80.17 GHz. Its 160 GHz output
read -14.55 dBm, the worst of the run, because 151 GHz lies off the input match. Its first
search run read 80.00 GHz at 1.1 V. The search chose its second point by comparing with 80 GHz
rather than with its aim of 78.9 GHz, so it stepped to 0.8 V (81.08 GHz) on the flat part of the
tuning curve, and the secant through the two points (-3.6 GHz/V) carried VTUNE across the steep
part between 1.1 and 1.4 V. The second point is now chosen toward the aim, so the two points
bracket it and the secant interpolates. In the CI run of commit d4d1e73 the same sample finds 1.169 V and reads
-12.06 dBm, and no other run of the quad, skew or phase-noise benches moved.

Phase error and spread on other mismatch draws
----------------------------------------------

The locked rows draw the same ten samples at each corner, and on commit e96465b their worst
phase errors were 2.87, 2.90 and 2.79 degrees. Other draws of the same netlist missed. At
typical (``signoff sim signoff/snapquad.toml quad --corner tt``):

.. list-table::
   :header-rows: 1

   * - Run on commit e96465b
     - Phase error
     - Amplitude spread
   * - ``--samples 30`` (seeds 1 to 30, rows phase_error_30 and amp_spread_30)
     - 0.23 to 2.87 deg, mean 1.36, standard deviation 0.72
     - 0.05 to 0.640 dB (sample 24), mean 0.28, standard deviation 0.15
   * - ``make draws``, seed 7
     - 0.49 to 4.13 deg (sample 70001)
     - up to 0.575 dB
   * - ``make draws``, seed 8
     - up to 2.79 deg
     - up to 0.638 dB (sample 80001)

The draws of one device class at a time show where the error comes from. The kit's mismatch
expressions take no random number for a device whose ``mm_ok`` is 0, so switching a class off
moves every later draw and changes the sample. These runs therefore used a scratch copy of the
kit's mismatch libraries, outside the project, in which every device takes its random numbers and
``mm_ok`` only scales the deviation. With every class on, the copy gives the kit's samples. Each
run holds EN high from a 20 mV quadrature kick at VTUNE 0.5 V, typical, and reads the last
24 periods of 1.2 ns. It reads 4.07 degrees and 0.553 dB on sample 70001, where the quad run
reads 4.13 degrees and 0.575 dB.

.. list-table:: One class drawn, the others nominal: phase error at the outputs and at the tanks, amplitude spread
   :header-rows: 1

   * - Class drawn
     - Sample 70001
     - Sample 80001
   * - every device
     - 4.07 and 2.50 deg, 0.553 dB
     - 2.77 and 2.61 deg, 0.625 dB
   * - core HBTs
     - 2.35 and 2.34 deg, 0.382 dB
     - 2.69 and 2.69 deg, 0.429 dB
   * - core tails
     - 1.02 and 0.26 deg, 0.219 dB
     - 0.49 and 0.26 deg, 0.087 dB
   * - efbuf resistors and capacitors
     - 0.36 and 0.12 deg, 0.081 dB
     - 0.10 and 0.06 deg, 0.106 dB
   * - efbuf tails
     - 0.31 and 0.09 deg, 0.200 dB
     - 0.20 and 0.08 deg, 0.080 dB
   * - efbuf followers
     - 0.07 and 0.08 deg, 0.069 dB
     - 0.12 and 0.09 deg, 0.082 dB
   * - core resistors, core capacitors, ring cells, bias block or 160 GHz buffer
     - 0.08 deg or less, 0.02 dB or less
     - 0.15 deg or less, 0.03 dB or less

The same runs with nominal models and one fixed one-sigma change give the sensitivities below
(a half's or a buffer's units moved together in area, a resistor in length). The kit's HBT
parameters were split in a second scratch copy to name the part of the area draw that acts.
The responses add linearly (two halves moved together give the sum of each alone within
0.01 degree). Taken as independent Gaussians over the four halves and buffers, the table
predicts a phase error of mean 1.47 and standard deviation 0.68 degrees and a spread of mean
0.30 and standard deviation 0.135 dB, against 1.36, 0.72, 0.28 and 0.15 in the thirty samples.

.. list-table:: Largest change of one ring step and of one output's amplitude for one sigma, commit e96465b
   :header-rows: 1

   * - One sigma of
     - Step at the outputs
     - Step at the tanks
     - Amplitude
   * - one half's six core HBTs (4.1% area)
     - 0.70 deg
     - 0.61 deg
     - 0.059 dB
   * - the same, base-collector capacitance alone
     - 0.57 deg
     -
     -
   * - the same, base-emitter capacitance alone
     - 0.26 deg
     -
     -
   * - the same, currents, base or emitter resistance alone
     - 0.08 deg or less
     -
     -
   * - one half's tail, two Nx=6 instances (7.1% area)
     - 0.32 deg
     - 0.10 deg
     - 0.032 dB
   * - one efbuf's fourteen tail units (2.7%)
     - 0.19 deg
     - 0.01 deg
     - 0.046 dB
   * - one efbuf's 280 ohm shunt (1.5%)
     - 0.18 deg
     - 0.01 deg
     - 0.006 dB
   * - one efbuf's four followers (5%)
     - 0.10 deg
     - 0.01 deg
     - 0.048 dB
   * - one efbuf's 6 fF tap capacitor (0.5%)
     - 0.03 deg
     -
     - 0.025 dB

There are two causes. In the tank, a half whose HBTs draw more base-collector capacitance runs
slower, and the quadrature mode of the opposite sense takes up the difference: one sigma on one
half adds that mode at 0.60% of the wanted one, and the I/Q error follows. Only the sense
ring's one-way conductance rejects that mode, about 2 omega C_X Re(a), where a, the emitter
swing over the base swing, reads 0.51 to 0.52 at -29 to -33 degrees in every variant below. At the outputs, the
core tails' draws leave an 80 GHz ripple on VBN, because their collector currents through the
base-collector capacitance no longer cancel, and every efbuf tail turns that ripple into output
current. The efbuf's own tail, shunt and followers add steps that the tank does not carry.

The lock was measured against every lever that the core offers, as the change of the
0.70 degree sensitivity of the first row above (scratch copies of the extracted core, VTUNE 0.5 V,
typical):

.. list-table::
   :header-rows: 1

   * - Change
     - Sensitivity
     - Cost
   * - pair coupling 0.70 in place of 0.611
     - 0.68 deg
     -
   * - C_E 12, 16 or 25 fF in place of 20 fF
     - 0.69 to 0.71 deg
     - p160 -2.9 dB at 12 fF
   * - R_CM halved or doubled, R_SH or the star resistor four times larger
     - 0.70 deg
     -
   * - 1 kohm of loss at each base
     - 0.67 deg
     - swing -1.1 dB
   * - core current 26% higher
     - 0.66 deg
     - power +16 mW
   * - ring cells 20% or 40% wider
     - 0.65 or 0.61 deg
     - band -1.6 or -3.0 GHz, p160 -1.2 or -2.5 dB
   * - five or four core units a half
     - 0.62 or 0.52 deg
     - p160 -3.0 or -9.2 dB at typical; five units with a 55 ohm emitter resistor swing 5 dB less
       at slow and 85 C
   * - emitter resistor 100 ohm in place of 40 ohm
     - 0.67 deg
     - tail base-collector 0.41 V at slow (run with five core units)
   * - no extracted capacitance on the emitter and tail nets (a bound)
     - 0.72 to 0.75 deg
     -

None of them buys the lock without a row that is already open (the band, the 160 GHz output,
start-up margin at slow and 85 C), so the core stays as it is, and the lock waits for the tank
that the band needs. At VTUNE 1.7 V, where the ring is largest, the sensitivity is 0.55 degrees,
so a centred band also stiffens the lock.

The first attempt kept the circuit and wrote each tail output in the core's schematic as its six
drawn units, each with its own draw, and gave the efbuf shunt nine times the area. That moves
every draw of the core. On its thirty samples (``signoff sim ... --samples 30 --out
build/sim/v1_30``, scratch) the phase error read 3.85, 3.15, 3.07 and 2.95 degrees on samples 22,
2, 3 and 27 and the spread 0.789 dB on sample 22, and the areas that the kit drew for those
samples (read from each HBT instance) put the core HBTs alone at 3.10, 2.60, 3.17 and 2.46 degrees
by the table above. It was not kept: the tail model is more faithful, but it changes no silicon,
and on its draws the locked typical row misses through the core HBTs, which it does not touch.

The fix removes the output path and leaves the core's draws as they were. The four efbuf tails
take VBN through one 50 ohm branch in the top netlist, whose node their bases hold at 80 GHz
(about 0.4 pF), so the core tails' ripple stays on VBN. A resistor at each buffer's own tail
bases was tried first: at 100 to 350 ohm each base floats at 160 GHz and the second harmonic at
fast rises to -19.8 to -19.9 dBc, and a local capacitor there slows the bias settling at slow to
0.42 to 0.45 ns. A 30 ohm tail resistor in each buffer, to keep the tail's capacitance off the
output, took the tail's base-collector voltage at slow to 0.407 V. The shunt is nine times its
least area (4.5 by 4.57 um). With both, one sigma of one
core tail moves a step by 0.16 degrees at the outputs against 0.10 at the tanks, and the shunt
by 0.07 degrees. The linear budget becomes a mean of 1.29 and a standard deviation of
0.62 degrees, and a spread of 0.285 and 0.130 dB.

What remains is the core HBTs' share, about 0.6% of draws over 3 degrees from them alone. By the
budget, about 1 draw in 85 still misses the phase row and 1 in 50 the spread row.

In the CI run of commit 9f666b3 the ten-seed rows read at most 2.18, 2.21 and 2.14 degrees and
0.49, 0.46 and 0.50 dB at typical, slow and fast (2.87, 2.90, 2.79 degrees and 0.55, 0.51,
0.57 dB before), and the thirty typical draws 0.19 to 2.21 degrees. The spread over the thirty
draws still misses, 0.766 dB on sample 14 and 0.613 dB on sample 24, with 0.446 and 0.373 dB at
the tanks. The buffer draws are new ones, because the branch's resistor draws before them. On
sample 14 (steady run, one class at a time as above) the core HBTs give +0.19 dB on OUT_IP and
-0.19 dB on OUT_QN, the buffer tail units +0.12 dB and the followers +0.07 dB on OUT_IP, and
the buffer resistors and capacitors -0.04 dB on OUT_QN, all in the direction that widens the
spread. ``make draws`` reads 0.57 to 2.60 degrees and at most 0.549 dB for seed 7, and 0.62 to
2.89 degrees (sample 80001) and at most 0.422 dB for seed 8. The same run reads t_bias up to
0.285 ns at slow, the second harmonic -27.7 and -21.5 dBc at slow and fast, and the peak
collector-emitter voltage 1.490 V at fast. The row stays open. The buffers' amplitude draws
(0.046 and 0.048 dB for one sigma of the tail units and of the followers) are the next to cut,
but the core HBTs' 0.059 dB stays the largest.

Amplitude spread of the output buffers
--------------------------------------

In the CI run of commit 9f666b3 the spread over the thirty typical draws read 0.766 dB on sample
14 and 0.613 dB on sample 24, where the tank nodes alone spread 0.446 and 0.373 dB. The four
buffers' own draws make up the rest, up to 0.31 dB, against the 0.2 dB and the gain sigma of
0.055 dB a buffer that the plan gives them.

A budget bench measured what moves one buffer's gain. It is a scratch deck outside the project:
the bias block, the 50 ohm VBN branch and four buffers wired as in the top netlist, each IN driven
by an ideal 75.4 GHz source at the tank's 2.295 V and each OUT on 50 ohm, with an AC analysis
from IN to OUT. A scratch copy of the kit's HBT library takes the area and each junction
capacitance as instance parameters, so that one class of one buffer can be moved by one sigma of
its draw: 10% of an instance's area over the root of the number of instances, 0.5% for the 6 fF
tap capacitor, 0.625% for the 4 fF one, and the kit's 1.5% sheet-resistance deviation for the
shunt, taken without area scaling. Transient runs with 0.2 V at the tank give the same changes
within 0.01 dB and 0.02 degrees.

.. list-table:: Gain and phase of one buffer for one sigma of one class, typical
   :header-rows: 1

   * - One sigma of
     - Before
     - After
   * - the tail units (14 at 0.5 mA, after 6 at 1 mA)
     - -0.050 dB, -0.13 deg
     - -0.035 dB, +0.01 deg
   * - the followers (4 at 1.75 mA, after 3 at 2 mA)
     - -0.060 dB, +0.08 deg
     - -0.028 dB, +0.15 deg
   * - the 6 fF tap capacitor
     - +0.033 dB, -0.01 deg
     - +0.032 dB, -0.01 deg
   * - the 4 fF lower tap capacitor
     - -0.007 dB, -0.01 deg
     - -0.008 dB, -0.01 deg
   * - the shunt
     - +0.005 dB, -0.20 deg
     - 0.000 dB, -0.18 deg
   * - root sum of squares, typical
     - 0.086 dB, 0.25 deg
     - 0.056 dB, 0.24 deg
   * - root sum of squares, slow and fast
     - 0.080 and 0.093 dB, 0.23 and 0.27 deg
     - 0.051 and 0.065 dB, 0.24 and 0.24 deg

Two causes set the old buffer's terms. The fourteen tail units put about 34 fF of junction
capacitance (by the model's parameters) on the emitter node, and an ideal 7 mA source in their place raises the gain by
2.3 dB. Their area draw acts through that capacitance, -0.034 dB through the base-collector
junctions and -0.020 dB through the collector-substrate junctions, while the current that it
moves gives +0.003 dB. The followers' base-collector capacitance, about 7.4 fF for four, is the
largest capacitance at the tap, so their area draw moves the tap ratio: -0.145 dB through it and
-0.026 dB through the base-emitter capacitance, against +0.11 dB through the resistances and the
knee current (2.25 mA a unit), which grow with the area.

The buffer now has three followers at 2 mA, near the knee current, where the draw's gain
through fT offsets more of its loss through the junctions. The tail has six units at 1 mA with
270 ohm degeneration in place of fourteen at 0.5 mA, so less drawn capacitance loads the emitter,
and VBN, which their base current loads, reads 0.4 mV higher at slow than before. A 35 fF cap_cmim on the tail node gives
back the capacitance and the 2f roll-off of the eight units that went, with a tenth of their
spread (0.07 fF against 0.7 fF for one sigma). Without it, on a trial with four units, the
second harmonic at fast rose from -21.5 to -20.4 dBc. The shunt is 360 ohm, so the tap loads the tank with 0.127 mS at typical, as
280 ohm did with four followers (0.130 mS). Each buffer draws 6 mA in place of 7.

Four variants were left out, each for a named cost. Four tail units at 1.75 mA cut the tail term
to -0.033 dB, but at that density their base current pulls VBN down by 2.2 mV at slow, the core
current falls with it, and the tank swing at slow fell 0.7% and the 160 GHz output 0.12 dB. A
550 ohm shunt won that back but raised the followers' phase term to +0.24 degrees, and on that
circuit the thirty draws read 2.93 degrees on sample 14, with a buffer phase step deviation of
0.50 degrees. The 35 fF capacitor on the emitter node in place of the tail node brought the
buffer's stability factor down to 1.054. A 5.1 fF tap capacitor in place of the 360 ohm shunt
moved the band up 0.3 GHz, but cost 1 dB of output and still lowered the 160 GHz output at slow
by 0.07 dB.

The runs below are ``signoff sim signoff/snapquad.toml quad`` on the changed circuit, against the
same runs of commit aa0839e, whose circuit is that of 8e14462. The core's draws are the same in both, because the core comes
before the buffers in the top netlist, and the buffers' draws are new ones. Nominal devices at
typical, slow and fast:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Frequency
     - 75.40, 73.86, 77.06 GHz
     - 75.45, 73.92, 77.12 GHz
   * - 160 GHz output
     - -8.67, -13.81, -6.31 dBm
     - -8.66, -13.83, -6.28 dBm
   * - Second harmonic at the outputs
     - -24.2, -27.7, -21.5 dBc
     - -24.7, -28.1, -22.0 dBc
   * - Output amplitude (OUT_IP)
     - 24.3, 20.6, 25.9 mV
     - 22.0, 18.4, 23.8 mV
   * - Supply power
     - 177.0, 163.1, 191.5 mW
     - 166.7, 153.6, 179.8 mW
   * - Bias settling
     - 0.262, 0.281, 0.287 ns
     - 0.239, 0.252, 0.267 ns

With ``--samples 10`` at every corner the phase error reads at most 2.20, 2.19 and 2.16 degrees
and the spread 0.49, 0.48 and 0.47 dB at typical, slow and fast. The 160 GHz output at slow reads
-14.25 dBm at worst (sample 6), the peak collector-emitter voltage 1.489 V at fast, the
base-collector peak 0.370 V at slow and t_bias 0.255 ns at slow. The stability factor of the
buffer is 1.108, 1.099 and 1.118. Over the thirty typical draws (``--samples 30``) the spread has a
mean of 0.221 dB against 0.281 dB, and the phase error 1.24 degrees against 1.20. Taken from
each output's amplitude and phase over its tank node's, the buffers' gain deviation is 0.065 dB
against 0.091 dB and their phase step deviation 0.307 degrees against 0.306. ``make draws``
reads 0.51 to 2.28 degrees and at most 0.419 dB for seed 7, and 0.55 to 2.93 degrees and at most
0.557 dB, both on sample 80001, for seed 8.

The spread still misses on sample 14, 0.622 dB with 0.448 dB at the tanks, and reads 0.49 dB at
most on the other 29. The phase error reads 0.21 to 2.67 degrees (2.21 before, on the old buffer
draws). Sample 14 leaves the buffers 0.15 dB, and the mean range of four buffers at 0.065 dB
each is 0.13 dB. What remains in a buffer is three terms of the same size, and the tap capacitor's
is set by its 6 fF, which the band's budget does not let grow. This was the third attempt at the
row, after the core tails as drawn units and the shared VBN branch with the wider shunt, so the
row stays open with this figure. The tanks' share comes from the core HBTs' base-collector
capacitance and waits for the tank that the band needs. The CI run of commit 56917b5 reads the
same figures as these runs.

Phase-noise bench without an operating point at slow
----------------------------------------------------

In the CI run of commit 56917b5 the phase-noise bench gave no value at slow. Its noise analysis
runs on Sparse after the oscillating transient, and from that run's last point Sparse found no
operating point ("Timestep too small" at the bias reference HBT, gmin and source stepping both
failed). The same circuit's operating point converges at once from scratch. The bench now
reloads the circuit before the noise analysis. The analysis run from the end of the transient did
not linearise about the same point either: at typical on commit aa0839e the reload raises the tank's noise
current by 4% and moves the estimate from -99.88 to -99.71 dBc/Hz. With the reload the bench
reads -99.68, -99.13 and -99.34 dBc/Hz at typical, slow and fast (``signoff sim
signoff/snapquad.toml pnoise`` at each corner, with the buffers of commit 56917b5).
