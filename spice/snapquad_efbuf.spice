* snapquad 80 GHz output buffer

.subckt snapquad_efbuf IN OUT VBN VBE VCC VEE

* tap the tank
xc1 IN tap cap_cmim w=2.0u l=2.0u $ 6 fF, 4.9 fF into the tank at typical with the lower leg and the follower behind it
xc2 tap VEE cap_cmim w=1.6u l=1.6u $ 4 fF, fixed share of the lower leg so that the follower's junctions set less of the tap ratio

* bias and damp the base
xrsh tap bias VEE rppd w=4.5e-6 l=4.57e-6 b=0 $ 280 ohm shunt, outweighs the follower's negative input conductance; nine times the least area, because its spread turns the tap's phase
xrf VBE bias VEE rppd w=0.5e-6 l=1.09e-6 b=0 $ 700 ohm, isolates the four buffers on the shared VBE line
xcd bias VEE cap_cmim w=9.95u l=9.95u $ 150 fF, AC ground for the shunt, only 0.1 ns so the base follows VBE across EN edges

* emitter follower, four instances
xq1 col tap em1 VEE npn13G2 Nx=1 $ 1.75 mA each, near peak fT
xq2 col tap em2 VEE npn13G2 Nx=1
xq3 col tap em3 VEE npn13G2 Nx=1
xq4 col tap em4 VEE npn13G2 Nx=1
xre1 em1 emit VEE rppd w=8e-6 l=0.66e-6 b=0 $ 30 ohm ballast, with the shunt keeps mu above 1 at fast
xre2 em2 emit VEE rppd w=8e-6 l=0.66e-6 b=0
xre3 em3 emit VEE rppd w=8e-6 l=0.66e-6 b=0
xre4 em4 emit VEE rppd w=8e-6 l=0.66e-6 b=0

* collector feed
xrc VCC col VEE rppd w=12e-6 l=1.64e-6 b=0 $ 41 ohm, drops 0.29 V so the follower Vce stays under 1.35 V at slow
xcc col VEE cap_cmim w=30u l=30u $ 1.35 pF, holds the collector at AC ground

* tail, 7 mA from VBN in 14 unit cells
xrt emit tail VEE rsil w=8e-6 l=10.4e-6 b=0 $ 10 ohm, without it mu falls to 0.88 near 125 GHz at fast
xt1 tail VBN te1 VEE npn13G2 Nx=1 $ unit cells spread the area mismatch of the tail capacitance
xt2 tail VBN te2 VEE npn13G2 Nx=1
xt3 tail VBN te3 VEE npn13G2 Nx=1
xt4 tail VBN te4 VEE npn13G2 Nx=1
xt5 tail VBN te5 VEE npn13G2 Nx=1
xt6 tail VBN te6 VEE npn13G2 Nx=1
xt7 tail VBN te7 VEE npn13G2 Nx=1
xt8 tail VBN te8 VEE npn13G2 Nx=1
xt9 tail VBN te9 VEE npn13G2 Nx=1
xt10 tail VBN te10 VEE npn13G2 Nx=1
xt11 tail VBN te11 VEE npn13G2 Nx=1
xt12 tail VBN te12 VEE npn13G2 Nx=1
xt13 tail VBN te13 VEE npn13G2 Nx=1
xt14 tail VBN te14 VEE npn13G2 Nx=1
xrd1 te1 VEE VEE rppd w=1e-6 l=2.062e-6 b=0 $ 600 ohm, matches the IREF reference cell
xrd2 te2 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd3 te3 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd4 te4 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd5 te5 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd6 te6 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd7 te7 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd8 te8 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd9 te9 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd10 te10 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd11 te11 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd12 te12 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd13 te13 VEE VEE rppd w=1e-6 l=2.062e-6 b=0
xrd14 te14 VEE VEE rppd w=1e-6 l=2.062e-6 b=0

* couple out
xco emit OUT cap_cmim w=8.1u l=8.1u $ 100 fF, 20 ohm at 80 GHz against the 50 ohm load
xro OUT VEE VEE rppd w=0.5e-6 l=1.67e-6 b=0 $ 1 kohm, sets OUT at VEE and keeps the output port lossy below 5 GHz

.ends snapquad_efbuf
