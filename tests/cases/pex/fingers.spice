* two ring groups as single fingers, one odd set, one multi-finger device and two combined HBTs
.subckt fingers a g w vee
X0 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=6p ps=40u w=1.125u l=0.13u pre_layout=0 rfmode=1
X1 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X2 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X3 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X4 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X5 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X6 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X7 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X8 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X9 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X10 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X11 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X12 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X13 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X14 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X15 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X16 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X17 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X18 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X19 w g w w sg13_lv_pmos ad=0.21375p pd=1.505u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X20 w a w w sg13_lv_pmos ad=0.2p pd=1.5u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X21 w a w w sg13_lv_pmos ad=0.2p pd=1.5u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X22 w a w w sg13_lv_pmos ad=0.2p pd=1.5u as=0 ps=0 w=1.125u l=0.13u pre_layout=0 rfmode=1
X23 a g vee vee sg13_lv_nmos w=2u l=0.13u ng=2
X24 c b e vee npn13g2 nx=3
X25 t b te vee npn13g2 nx=3
C0 g vee 1.5f
C1 a w 0.7f
.ends
