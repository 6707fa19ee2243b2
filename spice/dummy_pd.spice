.subckt dummy_pd in vdd vss

* PHOTODIODE
* Four MIM units of 15.66 um square, each 0.50 pF at tt (the kit takes 2 fF/um2 over each side
* grown by 0.15 um), so 2.00 pF to vdd, equal to the photodiode. in is the top plate, so the bottom
* plate's own capacitance goes to vdd. Four units rather than two keep the cell's instance count:
* ngspice draws the mismatch of every later instance in the channel in instance order, so another
* count would change the Monte Carlo samples of the rest of the channel.
xcd1 in vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd2 in vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd3 in vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd4 in vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* PAD
* One unit of 11.03 um square, 0.25 pF to vss, for the pad on the true input.
xcpad in vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends dummy_pd
