snapquad quad bench
.include spice/snapquad.spice
.include benches/quad.inc
