test deck: includes two levels down
vdd vdd 0 {vdd}
.include benches/rig.inc
.include /absolute/models.lib
.end
