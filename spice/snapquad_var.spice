* snapquad varactor

.subckt snapquad_var t vtune vgv vee

* gate coupling and bias
xc_couple t gate cap_cmim w=10.8e-6 l=10.8e-6 ; 0.18 pF, about 12 times the MOS, so the gate sees 0.92 of the tank swing
xr_gate vgv gate vee rppd w=0.5e-6 l=40e-6 b=0 ; 20.7k, 16 ns gate time constant and no visible loss at 80 GHz

* MOS varactor
* The cells run in the kit's RF mode (rfmode=1), which adds the non-quasi-static
* channel and the gate and well resistances. The default quasi-static mode
* reports a Q near 300 at 80 GHz, far above what the channel allows.
* Every cell is its own instance so that each draws its own mismatch.
xm_cell01 vtune gate vtune vtune sg13_lv_pmos w=1u l=0.13u ng=2 rfmode=1 ; 5 cells of 2 x 0.5 um fingers at minimum length, ng=2 has the widest C ratio with Q near 9
xm_cell02 vtune gate vtune vtune sg13_lv_pmos w=1u l=0.13u ng=2 rfmode=1
xm_cell03 vtune gate vtune vtune sg13_lv_pmos w=1u l=0.13u ng=2 rfmode=1
xm_cell04 vtune gate vtune vtune sg13_lv_pmos w=1u l=0.13u ng=2 rfmode=1
xm_cell05 vtune gate vtune vtune sg13_lv_pmos w=1u l=0.13u ng=2 rfmode=1

* local return for the tank current
xc_return vtune vee cap_cmim w=20e-6 l=20e-6 ; 0.6 pF, 3 ohm at 80 GHz against the 1 kohm tuning source

.ends snapquad_var
