* schematic for fingers.spice: three HBT units of Nx=1 on one set of nets, one device of Nx=3 on another
.subckt fingers a g w vee
xq1 C B E VEE npn13G2 Nx=1
xq2 C B E VEE npn13G2 Nx=1
xq3 C B E VEE npn13G2 Nx=1
xqt T B TE VEE npn13G2 Nx=3
.ends
