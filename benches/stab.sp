snapquad buffer stability

.include spice/snapquad_efbuf.spice
.include spice/snapquad_hbuf.spice
.include spice/passives.spice

* supply and bias
vcc vcc 0 {vdd}
vbe vbe 0 {vdd-0.35}
vcas vcas 0 {vdd}
vbh vbh 0 {vdd-0.37}

* mirror reference for VBN, with a beta helper
iref vcc ref 0.5m
xqref ref vbn refe 0 npn13G2 Nx=1
xrref refe 0 0 rppd w=1e-6 l=2.062e-6 b=0
xqhelp vcc ref vbn 0 npn13G2 Nx=2
xrbleed vbn 0 0 rppd w=0.5e-6 l=27.56e-6 b=0

* 80 GHz buffer, port 1 at the tank node, port 2 is the 50 ohm load
vp1 tank 0 dc {vdd-0.27} ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
xef tank out vbn vbe vcc 0 snapquad_efbuf

* 160 GHz buffer through the transformer, ports 3 and 4 at its inputs, 5 and 6 at the 100 ohm load
vp3 inp 0 dc 0 ac 0 portnum 3 z0 50
vp4 inn 0 dc 0 ac 0 portnum 4 z0 50
vp5 hp 0 dc 0 ac 0 portnum 5 z0 50
vp6 hn 0 dc 0 ac 0 portnum 6 z0 50
xhb inp inn colp coln vbn vbh vcas vcc 0 snapquad_hbuf
xtr colp coln vcc hp hn 0 snapquad_xfmr

.control
sp dec 100 1e9 400e9
rusage time

* reduce the 80 GHz buffer
let d = s_1_1*s_2_2 - s_1_2*s_2_1
let mu_ef = (1 - mag(s_1_1)^2)/(mag(s_2_2 - conj(s_1_1)*d) + mag(s_1_2*s_2_1))

* reduce the 160 GHz buffer to its differential two-port
let dd11 = 0.5*(s_3_3 - s_3_4 - s_4_3 + s_4_4)
let dd12 = 0.5*(s_3_5 - s_3_6 - s_4_5 + s_4_6)
let dd21 = 0.5*(s_5_3 - s_5_4 - s_6_3 + s_6_4)
let dd22 = 0.5*(s_5_5 - s_5_6 - s_6_5 + s_6_6)
let ddet = dd11*dd22 - dd12*dd21
let mu_hb = (1 - mag(dd11)^2)/(mag(dd22 - conj(dd11)*ddet) + mag(dd12*dd21))

* check the common mode of the 160 GHz buffer as well
let cc11 = 0.5*(s_3_3 + s_3_4 + s_4_3 + s_4_4)
let cc12 = 0.5*(s_3_5 + s_3_6 + s_4_5 + s_4_6)
let cc21 = 0.5*(s_5_3 + s_5_4 + s_6_3 + s_6_4)
let cc22 = 0.5*(s_5_5 + s_5_6 + s_6_5 + s_6_6)
let cdet = cc11*cc22 - cc12*cc21
let mu_cm = (1 - mag(cc11)^2)/(mag(cc22 - conj(cc11)*cdet) + mag(cc12*cc21))

* report the least values
* Take the least values with vecmin. A meas after the sp analysis crashes ngspice 45.
let mu_min_efbuf = vecmin(mu_ef)
let mu_min_hbuf = vecmin(mu_hb)
let mu_min_hbuf_cm = vecmin(mu_cm)
let mu_min = min(mu_min_efbuf, mu_min_hbuf)
print mu_min_efbuf mu_min_hbuf mu_min_hbuf_cm mu_min
.endc

.end
