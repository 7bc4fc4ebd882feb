snapquad quad bench
.include spice/snapquad.spice
.include benches/quad.inc
.include benches/quad_search.inc
