* snapquad varactor

.subckt snapquad_var A B VTUNE VGV VEE

* couplings
* The cell groups sit between two couplings, so both tank-side plates are top plates and
* each bottom plate faces a group node.
xc_a A gate_a cap_cmim w=14.1e-6 l=14.1e-6 ; 300 fF, five times a group at its largest, so the couplings cost little swing
xp_a gate_a VEE cparasitic c=4.4f ; bottom plate, from the kit's cap_rfcmim fit
xc_b B gate_b cap_cmim w=14.1e-6 l=14.1e-6
xp_b gate_b VEE cparasitic c=4.4f

* bias
xr_a gate_a VGV VEE rppd w=0.5e-6 l=3.85e-6 b=0 ; 2 kohm, recovers from the EN step in under 1 ns
xr_b gate_b VGV VEE rppd w=0.5e-6 l=3.85e-6 b=0
xr_well well VTUNE VEE rppd w=0.5e-6 l=3.85e-6 b=0 ; 2 kohm, the shared well floats at 80 GHz
* The shared n-well swings at the mean of the two ends. Its junction to the substrate is
* not in the MOS model, so an estimate stands in (115 um2 and 44 um of well edge). The
* substrate loss behind it is not modelled.
xc_well well VEE cparasitic c=15f

* anti-series cell groups
* Both groups share one n-well, so each oxide sees about half of the element's swing. The
* cells run in the kit's RF mode, which adds the channel and gate resistances; the default
* quasi-static mode reports a Q near 300 at 80 GHz. Every cell is its own instance so that
* each draws its own mismatch.
xm_a1 well gate_a well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1 ; 1 um fingers at minimum length, the best Q at the high-C end
xm_a2 well gate_a well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1
xm_a3 well gate_a well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1
xm_a4 well gate_a well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1
xm_a5 well gate_a well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1
xm_b1 well gate_b well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1
xm_b2 well gate_b well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1
xm_b3 well gate_b well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1
xm_b4 well gate_b well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1
xm_b5 well gate_b well well sg13_lv_pmos w=10e-6 l=0.13e-6 ng=10 rfmode=1

.ends snapquad_var
