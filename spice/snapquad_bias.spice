* snapquad bias generator

.subckt snapquad_bias iref en vbn vbp vbe vbh vcas vgv vcc vee

* mirror reference, always on
xr_ref_collector iref ref_collector vee rppd w=1.0e-6 l=4.76e-6 b=0 ; 1.3k, drops 0.65 V of IREF so the reference sits at Vce 1.0 V
xq_ref ref_collector ref_base ref_emitter vee npn13G2 Nx=1 ; the unit that every tail copies
xr_ref_emitter ref_emitter vee vee rppd w=1.0e-6 l=1.9e-6 b=0 ; 560, 600 less the 6% share of the two PTAT currents that also return here
xq_ref_follower ref_follower_collector iref ref_base vee npn13G2 Nx=1 ; beta helper of the reference, same density as the VBN helper
xr_ref_follower_collector vcc ref_follower_collector vee rppd w=1.0e-6 l=11.34e-6 b=0 ; 3k, 0.45 V drop keeps the helper under Vce 1.2 V
xr_ref_bleed ref_base vee vee rppd w=0.5e-6 l=14.52e-6 b=0 ; 7.6k, 150 uA through the helper
xc_iref iref vee cap_cmim w=18e-6 l=18e-6 ; 0.5 pF, absorbs the charge of the helper-base switch at the EN edges

* helper supply clamp
* The VBN helper collector sits on 2 Vbe + 0.15 V, not on VCC, because with
* EN low the helper emitter drops to 0.65 V and a VCC collector would see 2 V.
xr_helper_supply vcc helper_supply vee rppd w=1.0e-6 l=6.31e-6 b=0 ; 1.7k, 0.3 mA left for the clamp at slow
xq_clamp_upper helper_supply helper_supply clamp_mid vee npn13G2 Nx=1 ; diode
xq_clamp_lower clamp_mid clamp_mid clamp_foot vee npn13G2 Nx=1 ; diode
xr_clamp_foot clamp_foot vee vee rppd w=1.0e-6 l=1.97e-6 b=0 ; 580, sets the 0.15 V above 2 Vbe
xc_helper_supply helper_supply vee cap_cmim w=45e-6 l=45e-6 ; 3 pF, supplies the 0.2 pC base charge of the tails at EN rising with a 25 mV dip, so the helper base-collector stays under 0.35 V at slow

* VBN beta helper
xq_helper helper_supply helper_base vbn vee npn13G2 Nx=1 ; emitter follower, sources the tail base charge at EN rising
xr_helper_bleed vbn sense_base vee rppd w=0.5e-6 l=3.6e-6 b=0 ; 1.9k over 12.4k, 80 uA bleed, centred on 70 uA of tail base current to match the reference helper
xr_sense_base sense_base vee vee rppd w=0.5e-6 l=23.9e-6 b=0 ; taps 0.87 VBN for the sense base
xp_run helper_base en_bar iref vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; EN high, helper base on the reference
xp_park helper_base en trickle_top vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; EN low, helper base on the trickle stack

* trickle stack
xr_trickle vcc trickle_top vee rppd w=0.5e-6 l=36.7e-6 b=0 ; 19k, about 50 uA
xq_trickle_helper trickle_top trickle_top trickle_mid vee npn13G2 Nx=1 ; replica of the helper at its EN-low density
xq_trickle_tail trickle_mid trickle_mid trickle_foot vee npn13G2 Nx=10 ; 5 uA per unit, 1% of the tail density
xr_trickle_foot trickle_foot vee vee rppd w=4.0e-6 l=0.65e-6 b=0 ; 60, the 600/Nx degeneration of a tail

* EN inverter
xm_en_up en_bar en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; drives the run switch within 30 ps
xm_en_down en_bar en vee vee sg13_hv_nmos w=2u l=0.45u ng=1

* cascode gate divider
xr_gate_top vcc cascode_gate vee rppd w=0.5e-6 l=4.59e-6 b=0 ; 2.5k, cascode gate at 0.975 VCC
xr_gate_mid cascode_gate sense_gate vee rppd w=0.5e-6 l=14.32e-6 b=0 ; 7.5k, sense cascode gate at 0.9 VCC, so the sense junction stays under 0.4 V forward at slow
xr_gate_foot sense_gate vee vee rppd w=0.5e-6 l=172.8e-6 b=0 ; 90k

* park node
* The park level follows a replica of the tail current, so VBP and VBE move
* with VBN at both EN edges and no switch sits in their path.
xr_park_top vcc park vee rppd w=1.0e-6 l=39.97e-6 b=0 ; 10.4k, with the foot 0.563 VCC and 5.9k source resistance
xr_park_foot park vee vee rppd w=1.0e-6 l=51.6e-6 b=0 ; 13.4k, sets the EN-low park at fast to 1.45 V now that the sense no longer leaks there
xn_sense_cascode park sense_gate sense_collector vee sg13_hv_nmos w=40u l=0.45u ng=4 ; holds the sense Vce under 1.5 V with EN low, triode with EN high
xq_sense sense_collector sense_base sense_emitter vee npn13G2 Nx=1 ; tail replica on 0.87 VBN, pulls the park node down once the tails conduct
xr_sense sense_emitter vee vee rppd w=1.0e-6 l=3.85e-6 b=0 ; 1k, about 170 uA with EN high and nearly off with EN low
xq_park_clamp helper_supply helper_supply park_clamp vee npn13G2 Nx=1 ; stops the park node near Vbe + 0.1 V
xr_park_clamp park_clamp park vee rppd w=1.0e-6 l=7.47e-6 b=0 ; 2k, keeps the sense base-collector under 0.4 V forward

* VBP, Vbe replica with EN-low park
xr_vbp vcc vbp vee rppd w=1.0e-6 l=1.215e-6 b=0 ; 383, puts the core emitters at VCC - 1.08 V for 2 mA a unit
xn_vbp_cascode vbp cascode_gate vbp_collector vee sg13_hv_nmos w=40u l=0.45u ng=4 ; keeps both sinks between Vce 0.5 and 1.3 V
xq_vbp vbp_collector vbp_ref vbp_emitter vee npn13G2 Nx=1 ; 0.55 mA, its Vbe tracks the core Vbe
xq_vbp_park vbp_collector park vbp_emitter vee npn13G2 Nx=1 ; takes over the shared emitter when the park node rises
xr_vbp_emitter vbp_emitter vee vee rppd w=1.0e-6 l=1.66e-6 b=0 ; 500
xc_vbp vbp vee cap_cmim w=8e-6 l=8e-6 ; 0.1 pF, small so that VBP keeps up with VBN

* VBE, VCC - 0.35 V with EN-low park
xr_vbe vcc vbe vee rppd w=1.0e-6 l=1.76e-6 b=0 ; 525, 0.55 mA mirror copy plus the load gives about 0.35 V
xn_vbe_cascode vbe cascode_gate vbe_collector vee sg13_hv_nmos w=40u l=0.45u ng=4
xq_vbe vbe_collector ref_base vbe_emitter vee npn13G2 Nx=1 ; mirror copy of IREF
xq_vbe_park vbe_collector park vbe_emitter vee npn13G2 Nx=1
xr_vbe_emitter vbe_emitter vee vee rppd w=1.0e-6 l=1.76e-6 b=0 ; 525
xc_vbe vbe vee cap_cmim w=8e-6 l=8e-6 ; 0.1 pF

* VCAS, top of the 160 GHz cascode-base divider
xr_vcas vcc vcas vee rppd w=2.0e-6 l=0.51e-6 b=0 ; 100, feeds the divider's 0.2 mA and the cascode base current

* VBH, VCC - 0.37 V, foot of the same divider
* With EN low the switch pulls VBH down to a diode drop. That takes the buffer's cascode bases
* to about 2.1 V, so the idle buffer pair, whose emitters sit at VEE, stays under 1.45 V at fast.
* A diode rather than a resistor keeps VBH high enough at slow that the pair, whose bases follow
* VBN down slowly after EN falls, stays under 0.4 V base-collector forward. The switch turns on
* about 1 ns after EN falls, once the output has decayed, so that the cascodes do not carry the
* full output swing on lowered bases.
xr_vbh_top vcc vbh vee rppd w=0.5e-6 l=1.7e-6 b=0 ; 1k, with the foot and the divider's 0.2 mA gives 0.37 V, so the cascode bases sit 0.16 V below VCC at fast
xr_vbh_foot vbh vee vee rppd w=0.5e-6 l=8.962e-6 b=0 ; 4.8k
xq_vbh_diode vbh vbh vbh_diode vee npn13G2 Nx=1 ; about 1.6 mA with EN low
xm_vbh_gate_up vbh_gate_rise en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; own inverter, so the switch gate does not slow the run switch
xr_vbh_gate vbh_gate_rise vbh_gate vee rppd w=0.5e-6 l=111e-6 b=0 ; 58k, turns the switch on about 1 ns after EN falls
xm_vbh_gate_down vbh_gate en vee vee sg13_hv_nmos w=1u l=0.45u ng=1
xn_vbh_switch vbh_diode vbh_gate vee vee sg13_hv_nmos w=10u l=0.45u ng=2 ; on with EN low, 0.2 V at 1 mA
xr_vbh_bleed vbh_diode vee vee rppd w=0.5e-6 l=95.9e-6 b=0 ; 50k, keeps 25 uA in the diode with EN high
xc_vbh vbh vee cap_cmim w=5.8e-6 l=5.8e-6 ; 50 fF, small so that VBH is back within 0.3 ns of EN rising

* bandgap for the VBP reference
* The PTAT current is the Vbe difference between the reference (0.5 mA, Nx=1)
* and a Nx=8 device at 10 uA, which keeps the bandgap node flat over temperature.
xr_bandgap vcc bandgap vee rppd w=0.5e-6 l=28.92e-6 b=0 ; 15k
xq_bandgap bandgap bandgap_base bandgap_emitter vee npn13G2 Nx=1 ; shunt, Vce 1.2 V
xr_bandgap_emitter bandgap_emitter vee vee rppd w=1.0e-6 l=3.6e-6 b=0 ; 1k, lifts the base so the PTAT device stays out of saturation
xr_bandgap_base bandgap bandgap_base vee rppd w=0.5e-6 l=71.74e-6 b=0 ; 37k, sets the PTAT share for a flat output
xq_ptat bandgap_base ref_base ptat_emitter vee npn13G2 Nx=8 ; 400 times lower density than the reference
xr_ptat ptat_emitter ref_emitter vee rppd w=0.5e-6 l=29.89e-6 b=0 ; 15.5k, 10 uA
xr_vbp_ref_top bandgap vbp_ref vee rppd w=0.5e-6 l=16.08e-6 b=0 ; 8.4k, VBP reference at 1.05 V
xr_vbp_ref_foot vbp_ref vee vee rppd w=0.5e-6 l=91.8e-6 b=0 ; 47.4k

* VGV, PTAT
* VGV is a PTAT current into a resistor, so it rises about 2.2 mV/K. That holds the ring's cells
* further from inversion in the heat and closer in the cold, which narrows the band's spread
* over temperature. A PMOS mirror sources the current, so VGV does not follow VCC.
xq_vgv_ptat vgv_mirror ref_base vgv_ptat_emitter vee npn13G2 Nx=8 ; 22 uA at 27 C, 180 times lower density than the reference
xr_vgv_ptat vgv_ptat_emitter ref_emitter vee rppd w=0.5e-6 l=13.4e-6 b=0 ; 7k
xm_vgv_diode vgv_mirror vgv_mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=1 ; long channel for the mirror's output resistance
xm_vgv_source vgv vgv_mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=1
xr_vgv vgv vee vee rppd w=0.5e-6 l=69.7e-6 b=0 ; 36k, 5.16 times the emitter resistor gives VGV 0.78 V at 27 C
xc_vgv vgv vee cap_cmim w=20e-6 l=20e-6 ; 0.6 pF, holds VGV against the varactor gate feedthrough

.ends snapquad_bias
