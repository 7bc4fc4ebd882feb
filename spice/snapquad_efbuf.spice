* snapquad 80 GHz output buffer

.subckt snapquad_efbuf IN OUT VBN VBE VCC VEE

* tap the tank
xc1 IN tap cap_cmim w=2.0u l=2.0u $ 6 fF, 4.9 fF into the tank at typical with the lower leg and the followers behind it
xc2 tap VEE cap_cmim w=1.6u l=1.6u $ 4 fF, fixed share of the lower leg so that the follower's junctions set less of the tap ratio

* bias and damp the base
xrsh tap bias VEE rppd w=4.5e-6 l=5.97e-6 b=0 $ 360 ohm shunt, outweighs the followers' negative input conductance and keeps the tap's load on the tank near 0.13 mS; wide, because its spread turns the tap's phase
xrf VBE bias VEE rppd w=0.5e-6 l=1.09e-6 b=0 $ 700 ohm, isolates the four buffers on the shared VBE line
xcd bias VEE cap_cmim w=9.95u l=9.95u $ 150 fF, AC ground for the shunt, only 0.1 ns so the base follows VBE across EN edges

* emitter follower, three instances
xq1 col tap em1 VEE npn13G2 Nx=1 $ 2 mA each, near the knee current, where an area draw moves the gain through fT against its move through the junction capacitance
xq2 col tap em2 VEE npn13G2 Nx=1
xq3 col tap em3 VEE npn13G2 Nx=1
xre1 em1 emit VEE rppd w=8e-6 l=0.66e-6 b=0 $ 30 ohm ballast, with the shunt keeps mu above 1 at fast
xre2 em2 emit VEE rppd w=8e-6 l=0.66e-6 b=0
xre3 em3 emit VEE rppd w=8e-6 l=0.66e-6 b=0

* collector feed
xrc VCC col VEE rppd w=12e-6 l=1.64e-6 b=0 $ 41 ohm, drops 0.25 V so the follower Vce stays under 1.35 V at slow
xcc col VEE cap_cmim w=30u l=30u $ 1.35 pF, holds the collector at AC ground

* tail, 6 mA from VBN in six unit cells
xrt emit tail VEE rsil w=8e-6 l=10.4e-6 b=0 $ 10 ohm, without it mu at fast falls from 1.12 to 1.04 near 400 GHz
xt1 tail VBN te1 VEE npn13G2 Nx=1 $ six units at 1 mA: few, so that little drawn capacitance loads the emitter, and at a density where their base current does not pull VBN down
xt2 tail VBN te2 VEE npn13G2 Nx=1
xt3 tail VBN te3 VEE npn13G2 Nx=1
xt4 tail VBN te4 VEE npn13G2 Nx=1
xt5 tail VBN te5 VEE npn13G2 Nx=1
xt6 tail VBN te6 VEE npn13G2 Nx=1
xrd1 te1 VEE VEE rppd w=2e-6 l=1.805e-6 b=0 $ 270 ohm, copies the reference cell at twice its density
xrd2 te2 VEE VEE rppd w=2e-6 l=1.805e-6 b=0
xrd3 te3 VEE VEE rppd w=2e-6 l=1.805e-6 b=0
xrd4 te4 VEE VEE rppd w=2e-6 l=1.805e-6 b=0
xrd5 te5 VEE VEE rppd w=2e-6 l=1.805e-6 b=0
xrd6 te6 VEE VEE rppd w=2e-6 l=1.805e-6 b=0

* tail load
xce tail VEE cap_cmim w=4.83u l=4.83u $ 35 fF, sets the tail node's capacitance and 2f roll-off with a tenth of the spread that tail units of that size would draw

* couple out
xco emit OUT cap_cmim w=8.1u l=8.1u $ 100 fF, 20 ohm at 80 GHz against the 50 ohm load
xro OUT VEE VEE rppd w=0.5e-6 l=1.67e-6 b=0 $ 1 kohm, sets OUT at VEE and keeps the output port lossy below 5 GHz

.ends snapquad_efbuf
