.subckt dummy_pd in vdd vss

* PHOTODIODE
* Four MIM units of 22.36 um square, each 1.00 pF at tt (the kit takes 2 fF/um2 over each side
* grown by 0.15 um), so 4.05 pF to vdd against the photodiode's 2 pF; two units of 22.21 um, the
* size that matches, moved the calibrated threshold (note "Dummy photodiode capacitance"). in is the
* top plate, so the bottom plate's own capacitance goes to vdd.
xcd1 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcd2 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcd3 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcd4 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* PAD
* One unit of 11.18 um square, 0.26 pF to vss, for the pad on the true input.
xcpad in vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
.ends dummy_pd
