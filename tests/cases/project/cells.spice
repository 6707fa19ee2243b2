.subckt tia vdd vss in out vg ibp ixn
.ends tia
.SUBCKT limiter vdd vss in_t in_d inj_p inj_n out_p out_n ibp
.ends limiter
