.subckt dummy_pd in vdd vss

* PHOTODIODE
* Two MIM units give 2.00 pF to vdd at tt, as the photodiode: the kit takes 2 fF/um2 over each side
* grown by 0.15 um, so a 22.21 um square is 1.00 pF. in is the top plate, so the bottom plate's own
* capacitance goes to vdd.
xcd1 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd2 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* PAD
* 0.25 pF to vss, as the pad on the true input: an 11.03 um square.
xcpad in vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends dummy_pd
