.subckt tia vdd vss in out
.ends tia
