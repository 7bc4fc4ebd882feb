* snapquad varactor

.subckt snapquad_var A B VTUNE VGV VEE

* couplings
* The cell groups sit between two couplings, so both tank-side plates are top plates and
* each bottom plate faces a group node. The plates are left to the drawn cell's extraction,
* because LVS refuses estimates here. The shared n-well's junction to the substrate (about
* 18 fF for the drawn well) is in neither the MOS model nor the extraction.
xc_a A gate_a cap_cmim w=14.1e-6 l=14.1e-6 ; 300 fF, five times a group at its largest, so the couplings cost little swing
xc_b B gate_b cap_cmim w=14.1e-6 l=14.1e-6

* bias
xr_a gate_a VGV VEE rppd w=0.5e-6 l=3.85e-6 b=0 ; 2 kohm, recovers from the EN step in under 1 ns
xr_b gate_b VGV VEE rppd w=0.5e-6 l=3.85e-6 b=0
xr_well well VTUNE VEE rppd w=0.5e-6 l=3.85e-6 b=0 ; 2 kohm, the shared well floats at 80 GHz

* anti-series cell groups
* Both groups share one n-well, so each oxide sees about half of the element's swing. The
* cells run in the kit's RF mode, which adds the channel and gate resistances; the default
* quasi-static mode reports a Q near 300 at 80 GHz. Every cell is its own instance so that
* each draws its own mismatch.
xm_a1 well gate_a well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1 ; 1.125 um fingers at minimum length for Q, width centres the band between fast 0 C and slow 85 C
xm_a2 well gate_a well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1
xm_a3 well gate_a well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1
xm_a4 well gate_a well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1
xm_a5 well gate_a well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1
xm_b1 well gate_b well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1
xm_b2 well gate_b well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1
xm_b3 well gate_b well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1
xm_b4 well gate_b well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1
xm_b5 well gate_b well well sg13_lv_pmos w=11.25e-6 l=0.13e-6 ng=10 rfmode=1

.ends snapquad_var
