xdut vdd 0 out chip
.include benches/cosim.inc
