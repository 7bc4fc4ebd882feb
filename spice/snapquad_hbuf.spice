* snapquad 160 GHz output buffer

.subckt snapquad_hbuf INP INN OUTP OUTN VBN VBH VCAS VCC VEE

* couple in from the match coils
* A larger coupling adds little gain but more charge for VBN to deliver at EN rising, which
* slows the bias and starves the VBN helper's supply. The bottom plate faces the base.
xcip INP bp cap_cmim w=9.95u l=9.95u $ 150 fF, large enough to leave the resonance to the coil
xcin INN bn cap_cmim w=9.95u l=9.95u
xplate_p bp VEE cparasitic c=3.0f $ bottom plate by the cap_rfcmim fit
xplate_n bn VEE cparasitic c=3.0f

* bias the pair from VBN
* The pair and its resistor tail copy the mirror reference, so the current holds at every
* corner and falls with VBN when EN is low.
xrbp VBN bp VEE rppd w=0.5e-6 l=1.654e-6 b=0 $ 1 kohm, 2 kohm gained nothing
xrbn VBN bn VEE rppd w=0.5e-6 l=1.654e-6 b=0

* input pair
xqp cp bp tail VEE npn13G2 Nx=7 $ 9.5 mA, a low input resistance suits the low source resistance of CM_I and CM_Q
xqn cn bn tail VEE npn13G2 Nx=7
xrt1 tail VEE VEE rppd w=8e-6 l=0.5e-6 b=0 $ two 25 ohm in parallel, 19 mA with the tail at 0.24 V
xrt2 tail VEE VEE rppd w=8e-6 l=0.5e-6 b=0

* cascode
xkp OUTP casb cp VEE npn13G2 Nx=4 $ 2.5 mA a unit at fast, inside the model's 3 mA
xkn OUTN casb cn VEE npn13G2 Nx=4

* set the cascode bases between VCAS and VBH
* 0.16 V below VCC the bases hold the pair at 1.36 V at fast. With EN low VBH drops to a
* Vbe, which takes the bases to about 2.1 V, so the idle pair stays under 1.45 V.
xrcas_top VCAS casb VEE rppd w=1e-6 l=3.577e-6 b=0 $ 1 kohm
xrcas_foot casb VBH VEE rppd w=1e-6 l=7.038e-6 b=0 $ 1.9 kohm
xccas casb VEE cap_cmim w=12u l=12u $ 0.2 pF, as good as 2 pF at 160 GHz and settles with VBH

.ends snapquad_hbuf
