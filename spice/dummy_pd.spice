.subckt dummy_pd in vdd vss

* PHOTODIODE
* Four MIM units of 500 um2 stand for the 2 pF photodiode, one unit of 125 um2 for its pad.
xcd1 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcd2 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcd3 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcd4 in vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcpad in vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
.ends dummy_pd
