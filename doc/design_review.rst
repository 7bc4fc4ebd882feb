Design review
=============

The plan was reviewed before design work began, and again later by a second reading of the
plan and the specification. Each finding is a failing case worked through the plan, with the
fix taken and the test or run that covers it. The status column gives the state of the
design at the signoff run named in the README's results table (``signoff run
signoff/snapquad.toml`` in the CI run of commit 56917b5, with the core on its extraction and the
other blocks on their schematics); an earlier figure on the core's schematic is named as such.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-1
     - A varactor biased near 1.15 V crosses flat band at one end of VTUNE and inverts at
       the other, so KVCO changes sign and the oxide sees up to 1.44 V.
     - blocker
     - pmos in its own well on VTUNE, VGV fixed at 0.84 V and never switched, VTUNE 0.5 to
       1.7 V.
     - tune at five VTUNE points at 0 and 85 C: tune_kvco and tune_vox_peak. Met on the
       core's schematic (no sign change, 1.190 V). On the extracted core no tune row has a
       value (the oscillation decays at slow, 85 C and 1.4 V; R2-1); the five conditions that
       ran show no sign change and 1.122 V at worst.
   * - DR-2
     - With EN low the tails carry only leakage and the middle nodes of the stacks float, so
       a follower or tail holds up to 2.6 V at fast.
     - blocker
     - 1% trickle in every tail, VBP and VBE parked by a tail replica, quad includes a
       falling EN edge.
     - vce_peak (locked, fast) and vce_peak_corners over ten seeds, both met (1.489 V at
       fast, 11 mV inside).
   * - DR-3
     - The quad run starts every HBT at zero current, where the kit's self-heating model
       stalls, worst at slow and 0 C.
     - blocker
     - The EN-low trickle keeps every HBT conducting; ``selft`` is never set to 0.
     - Every slow quad run gives its figures.
   * - DR-4
     - A 10% area draw per HBT instance gives about 1 fF of I/Q imbalance, which a 5 fF
       sense ring turns into about 7.7 degrees.
     - blocker
     - Lock-stiffness budget of 1.4 degrees per fF; four separate instances per core
       transistor; the sense ring was raised to 25 fF.
     - skew (met, 1.78 degrees at the searched VTUNE) and phase_error over ten seeds at
       every corner (met, 2.20 degrees at worst).
   * - DR-5
     - Outputs at the collectors carry a strong second harmonic, which biases the
       zero-crossing phase and can add crossings.
     - major
     - efbuf taps the tank through a cap_cmim divider; the extractor prints the DFT phase
       error beside the zero-crossing one.
     - h2_outputs (met, -22.0 dBc at worst, fast) and the extractor test with a -20 dBc
       second harmonic of known phase.
   * - DR-6
     - A plain emitter follower has mu below 1 from 6.5 to 350 GHz, and its stabilising
       network loads the tank more than the coil does.
     - major
     - The stabilising network sits behind the tap divider; the tap adds at most 8 fF and
       0.83 mS.
     - stab, mu_min 1.057 at worst.
   * - DR-7
     - A 10% area draw moves a follower's gain by 0.155 dB, so four buffers alone use the
       0.6 dB amplitude budget.
     - major
     - Separate follower and tail-unit instances; a gain sigma of 0.055 dB at most.
     - amp_spread over ten seeds at every corner, with the spread at the tank nodes printed
       beside it. Met, 0.49 dB at worst; over the thirty typical draws open (0.622 dB, Draws).
       A buffer's gain deviation over those draws is 0.065 dB, over the plan's 0.055 dB.
   * - DR-8
     - The band moves by up to 3.6 GHz over the corners and temperature, more than the
       2.5 GHz the plan allowed.
     - major
     - Allow 4 GHz (and 5 GHz, see the second review).
     - tune_low and tune_high at every corner, 0 and 85 C. Met on the core's schematic
       (78.3 GHz at fast and 0 C, 81.4 GHz at slow and 85 C); open on the extracted core
       (R2-1).
   * - DR-9
     - A tune run from a large initial condition can show a frequency at a dead tuning end.
     - major
     - tune starts from a 10 mV quadrature kick; a frequency counts only when the envelope
       holds.
     - The tune bench, and the extractor test with a decaying sinusoid, which must fail.
   * - DR-10
     - With VBP tracking VCC the collector-emitter voltage rises with Vbe, so a design set at
       fast exceeds BVCEO at slow.
     - major
     - VBP from a Vbe replica, so the core emitters track VCC; vce_peak at every corner.
     - vce_peak_corners over ten seeds at every corner.
   * - DR-11
     - VBN drives about 210 fC from off to on, which IREF alone needs 0.42 ns to supply.
     - major
     - Beta helper on VBN, no capacitor on VBN.
     - t_bias at slow over ten seeds, met (0.255 ns).
   * - DR-12
     - The serial run time of the benches exceeds the CI budget.
     - major
     - Small kicks for tune, 0.2 ps steps, one thread a run, eight runs at once.
     - The CI log prints each bench's CPU time, the VTUNE search runs included: 110 CPU
       minutes of benches and 17 minutes on 8 cores in the clean-clone run of 56917b5, with the
       benches on ngspice's KLU solver.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - The quad bench holds VTUNE at 1.1 V, so at slow and fast it judges the circuit
       several GHz away from 80 GHz.
     - major
     - The quad bench sets VTUNE for each corner to bring the nominal circuit nearest
       80 GHz (1.1 V at typical, the range's ends at slow and fast).
     - quad_band, 79 to 81 GHz at every corner. Met on the core's schematic (79.86 to
       80.13 GHz); open on the extracted core (73.88 to 77.09 GHz; R2-1, R2-8).
   * - 2
     - The oxide stress is read only at VTUNE 1.1 V, where it is lowest.
     - major
     - The tune bench prints the device-voltage peaks over all five VTUNE points.
     - tune_vox_peak and tune_vbc_fwd_peak at every corner, 0 and 85 C. Met on the core's
       schematic (1.190 V and 0.391 V); no value on the extracted core (R2-1), 1.122 V and
       0.357 V in the five conditions that ran.
   * - 3
     - A 4 GHz band shift needs 75.0 to 85.0 GHz at typical, not 75.5 to 84.5 GHz.
     - major
     - Target 75.0 and 85.0 GHz at typical (a 20 fF varactor swing).
     - tune_low and tune_high at every corner. As DR-8.

Findings of the review of the first circuit
-------------------------------------------

The first transistor circuit was read again, with scratch runs at typical, and the plan was
fixed once more. The status column gives the state at the signoff run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R2-1
     - The tank's fixed parts take about 62 of the 80 fF that 50 pH allows at 80 GHz, so
       the varactor tunes 3.1 GHz while the band's centre moves 9.2 GHz over the corners.
     - blocker
     - The sense ring became the tuning element (varactor cells between couplings), the
       tank varactors were removed and the efbuf tap cut to 6 fF over 4 fF. The ring cells are
       11.25 um wide to centre the band, and VGV rises 2.2 mV/K to narrow its spread over
       temperature. The measured tank budget and the band's shift split by cause are in the
       design notes.
     - tune_low and tune_high at every corner, 0 and 85 C. Met on the core's schematic in the
       CI run of 1681e01 (78.3 GHz at fast and 0 C, 81.4 GHz at slow and 85 C). Open on the
       extracted core (CI run of 6e3c01a): the layout adds about 18 fF at each base, the band
       reads at most 77.2 GHz, and at slow and 85 C the oscillation decays at VTUNE 1.4 V, so no
       tune row is judged (design notes, "Band on the extracted core").
   * - R2-2
     - Mismatch gives 7.06 degrees, mostly inside a pair, with the core HBTs' area draws
       the largest contributor.
     - blocker
     - Centre-tapped coils (R2-9), six core units a half; the contribution table is in the
       design notes. The error left at slow comes through the outputs: 80 GHz ripple on VBN,
       which the core tails leave under mismatch, reaches every efbuf tail and adds a common
       component of 2 to 3% to the four outputs (design notes, "Phase error at slow under
       mismatch").
     - phase_error, amp_spread and startup over ten seeds at every corner. Met in the CI run
       of 1681e01 (2.67 degrees, 0.46 dB, 1.65 ns), on draws that the PTAT VGV's devices moved;
       the earlier draws gave 3.62 degrees at slow. Met on the extracted core with its HBT units
       kept apart (CI run of 6e3c01a: 2.90 degrees, 0.57 dB, 1.63 ns; CI run of 56917b5: 2.20 degrees,
       0.49 dB, 1.55 ns); with the units
       combined as the extraction writes them it read 6.36 degrees (design notes, "HBT units on
       the extracted core").
   * - R2-3
     - The hbuf's 10 fF couplings pass little of the 2f at CM_I and CM_Q.
     - blocker
     - Larger couplings with a resonant input match and more hbuf gain; the tank coils'
       pair coupling raised to 0.61, which lowers the pair's common-mode inductance at 2f.
     - p160 over ten seeds at every corner; stab. Open: -14.46 dBm on slow sample 9 in the CI
       run of commit d4d1e73 on the core's schematic, -14.56 dBm on slow sample 6 on the
       extracted core (CI run of 6e3c01a, with the slow runs at 73.9 GHz; -14.25 dBm in the CI run
       of 56917b5), and -15.74 dBm in
       the crossed corner with slow transistors and fast passives; stab met.
   * - R2-4
     - After EN falls VBN's helper cannot sink, so the tails stay on for nanoseconds.
     - major
     - A discharge path for VBN with EN low; the project row off_settle.
     - off_settle at every corner. Open: 0.68 ns at every corner after three attempts.
   * - R2-5
     - cap_cmim's schematic model has no plate parasitic, which hides 3 to 6 fF a coupling
       on the tank.
     - blocker
     - The ring is drawn inside the core and extracted, so each coupling's plates come from
       the extraction (LVS refuses an estimate beside them); the tank-side plate is the top
       plate.
     - tune at every corner; the extracted core's configuration. The core's configuration
       passes, and the whole circuit runs on the extracted core, where each coupling's plates
       are extracted with the drawn ring (about 5 fF from each group's gate to VEE). The ring's
       cells carry the kit's pre-layout description there (design notes, "The ring's
       description on the extracted core"). The band rows are open (R2-1).
   * - R2-6
     - A varactor ring sized at its high-capacitance end is too weak at its low end.
     - major
     - Each ring element reads 30.5 fF at its low end (24 fF or more).
     - skew at VTUNE 0.5 V and 1.7 V and at the searched VTUNE. Met on the extracted core
       (CI run of 6e3c01a: 1.76 degrees at 0.5 V, which the search also ends at, and 1.23
       at 1.7 V, against 2.8).
   * - R2-7
     - A ring cell sees about 1.35 times the base swing, which stresses a single oxide.
     - major
     - Two cell groups in anti-series a ring element, sharing one n-well fed from VTUNE,
       both gates from VGV through 2 kohm.
     - vox_peak and tune_vox_peak at every corner; tune_kvco. vox_peak met on the extracted
       core (0.639 V, CI run of 6e3c01a); tune_vox_peak and tune_kvco have no value there
       (R2-1), and read 1.122 V and no sign change in the five tune conditions that ran.
   * - R2-8
     - The quad bench picked VTUNE from the supply, which a crossed corner defeats.
     - major
     - The quad bench finds VTUNE itself with two short runs and a secant step whose two
       points bracket the aim (a secant on the flat part of the band sent one slow seed to
       75.5 GHz before).
     - quad_band at every corner and in the crossed corners. Met on the core's schematic (79.80
       to 80.16 GHz in the CI run of f93f86a, and 79.34 to 80.65 GHz in the crossings on
       1561744). On the extracted core the search ends at VTUNE 0.5 V at every corner (73.88 to
       77.09 GHz), because the band itself lies low (R2-1).
   * - R2-9
     - The pair's common mode resonates near its differential mode, so a half's detuning
       becomes within-pair phase.
     - blocker
     - Each pair's coils are one centre-tapped spiral tapped at P; coupling 0.611 (2 um
       TopMetal2 lines and gaps) and an I-to-Q coupling of -0.0063 from ``spice/coils.py``.
     - phase_error and amp_spread over ten seeds at every corner; p160. Both met; p160 open
       as R2-3.

Findings of the review of the drawn core
----------------------------------------

The drawn core's clean-clone run was read with its waveforms, and the tank bench was run on copies
of the merged extraction. The fixes of R3-1 to R3-7 are not built yet, and each open part stands
in ``signoff/pending``. The last row is a later finding on the mismatch draws.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R3-1
     - The layout sub-budget left out gate a, the ring well's junction and the coupling's own
       plate, so slow at 85 C would top out near 79.3 to 80.5 GHz.
     - blocker
     - A 10 fF layout budget with every line counted, and a schematic cut of about 10 fF.
     - The tank bench's split on the final extraction; tune_high at slow and 85 C. Open: not
       built, the band rows stand in pending.
   * - R3-2
     - The tank bench reads 1.6 fF above the tune bench at the high-C end.
     - blocker
     - The plan is set in the tune bench's terms; the tank bench splits shares only, with its
       offsets measured on each netlist.
     - tune_low at fast and 0 C; the offsets in the design notes. Open: not built.
   * - R3-3
     - The ring well's junction cuts the ring's transfer capacitance by 12 to 16%.
     - major
     - The junction goes into the element's schematic; the least transfer stays at 24 fF.
     - skew_low_end with the junction in. Open: the junction is in no run
       (snapquad_var_well_junction); skew_low_end met without it.
   * - R3-4
     - A wider VTUNE range crosses flat band or overstresses the oxide.
     - major
     - The pin range follows the varactor's window over corners and temperature.
     - tune_vox_peak and tune_kvco at both ends of the stated range. Open: no tune row has a
       value on the extracted core.
   * - R3-5
     - The 3.5 dB that p160 lacks at slow would cost 39 mW through the core.
     - major
     - The dB come from the 160 GHz buffer or its match; C_E's cut is booked against p160.
     - p160 at slow on the extracted core after the cut; power. Open: p160 in pending.
   * - R3-6
     - At slow and 85 C the core's negative conductance falls to 0.65 to 1.12 times the loss.
     - blocker
     - Project row startup_margin, 1.5 at least at every corner, temperature and VTUNE point.
     - startup_margin; tune at slow and 85 C. Open: the row is not built
       (snapquad_startup_margin).
   * - R3-7
     - A tune end that only holds its kick counts as tuned.
     - major
     - A frequency counts only after the output has grown four times from its kick.
     - An extractor test with a flat small ring; tune at slow and 85 C. Open: not built
       (snapquad_tune_growth).
   * - R3-8
     - The phase-noise bench ended in a double free at fast.
     - major
     - The deck ends cleanly at every corner, and reloads the circuit before its noise
       analysis.
     - phase_noise with a value at all three corners (signoff sim); the CI run of 56917b5,
       before the reload, had none at slow.
   * - Draws
     - Draws beside the ten fixed seeds missed: 4.13 deg on 70001, 0.640 dB on sample 24.
     - major
     - Buffer tails on one VBN branch; three followers, six tail units.
     - phase_error_30 and make draws met; amp_spread_30 open (0.622 dB).
