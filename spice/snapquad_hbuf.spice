* snapquad 160 GHz output buffer

.subckt snapquad_hbuf INP INN OUTP OUTN VBN VBH VCAS VCC VEE

* couple in from the common-mode nodes
xcip INP bp cap_cmim w=2.53u l=2.53u $ 10 fF, 8 fF seen from CM_I in series with the base
xcin INN bn cap_cmim w=2.53u l=2.53u
xrbp VBH bp VEE rppd w=0.5e-6 l=1.67e-6 b=0 $ 1 kohm, low enough to damp the common-mode input
xrbn VBH bn VEE rppd w=0.5e-6 l=1.67e-6 b=0

* input pair, four instances a side
xqp1 cp bp tail VEE npn13G2 Nx=1 $ 1.25 mA each, fT near 320 GHz
xqp2 cp bp tail VEE npn13G2 Nx=1
xqp3 cp bp tail VEE npn13G2 Nx=1
xqp4 cp bp tail VEE npn13G2 Nx=1
xqn1 cn bn tail VEE npn13G2 Nx=1
xqn2 cn bn tail VEE npn13G2 Nx=1
xqn3 cn bn tail VEE npn13G2 Nx=1
xqn4 cn bn tail VEE npn13G2 Nx=1

* cascode
xkp1 OUTP casb cp VEE npn13G2 Nx=1 $ unit cells keep the output loss of Cbc through rb lowest
xkp2 OUTP casb cp VEE npn13G2 Nx=1
xkp3 OUTP casb cp VEE npn13G2 Nx=1
xkp4 OUTP casb cp VEE npn13G2 Nx=1
xkn1 OUTN casb cn VEE npn13G2 Nx=1
xkn2 OUTN casb cn VEE npn13G2 Nx=1
xkn3 OUTN casb cn VEE npn13G2 Nx=1
xkn4 OUTN casb cn VEE npn13G2 Nx=1
xrcas VCAS casb VEE rppd w=4e-6 l=0.51e-6 b=0 $ 50 ohm feed
xccas casb VEE cap_cmim w=36.5u l=36.5u $ 2 pF, grounds the cascode bases at 160 GHz, 0.6 dB more output than 500 fF

* tail, 10 mA from VBN
xt1 tail VBN te1 VEE npn13G2 Nx=4
xt2 tail VBN te2 VEE npn13G2 Nx=4
xt3 tail VBN te3 VEE npn13G2 Nx=4
xt4 tail VBN te4 VEE npn13G2 Nx=4
xt5 tail VBN te5 VEE npn13G2 Nx=4
xrt1 te1 VEE VEE rppd w=4e-6 l=2.062e-6 b=0 $ 150 ohm, 600 ohm over Nx
xrt2 te2 VEE VEE rppd w=4e-6 l=2.062e-6 b=0
xrt3 te3 VEE VEE rppd w=4e-6 l=2.062e-6 b=0
xrt4 te4 VEE VEE rppd w=4e-6 l=2.062e-6 b=0
xrt5 te5 VEE VEE rppd w=4e-6 l=2.062e-6 b=0

* damp the common mode
* The pair follows a common-mode input into the tail capacitance, which reads as negative input
* resistance from 40 to 240 GHz. The snubber loads only the common mode, since the tail is a virtual
* ground for the differential signal.
xrsn tail snub VEE rppd w=8e-6 l=0.51e-6 b=0 $ 25 ohm
xcsn snub VEE cap_cmim w=25.8u l=25.8u $ 1 pF

.ends snapquad_hbuf
