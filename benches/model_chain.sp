taurx model: limiter, trim DAC and converter driven by ideal TIA outputs

vdd vdd 0 {vdd}

* BIAS
xbias vdd 0 vx vdd vdd 0 0 0 0 ibp_lim ixp_dac ibn_d2c bias

* TIA OUTPUT STAND-INS
* dum_out sits at its settled level and tia_out falls below it by the DC level plus the pattern.
vlevel level 0 dc 0
.include model_pattern.inc
vdum dum_out 0 {dum_level}
btia tia_out 0 v = {dum_level} - v(level) - v(pattern)

* TRIM CODE
vt7 c7 0 {vdd * code7}
vt6 c6 0 {vdd * code6}
vt5 c5 0 {vdd * code5}
vt4 c4 0 {vdd * code4}
vt3 c3 0 {vdd * code3}
vt2 c2 0 {vdd * code2}
vt1 c1 0 {vdd * code1}
vt0 c0 0 {vdd * code0}
xbt7 c7 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_2
xbt6 c6 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_2
xbt5 c5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 c4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 c3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 c2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 c1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 c0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2

* CHAIN
* cal is low, as after calibration. isw goes to vdd, as in the limiter bench.
xlim vdd 0 tia_out dum_out inj_p inj_n lim_p lim_n ibp_lim limiter
xdac vdd 0 t7 t6 t5 t4 t3 t2 t1 t0 0 inj_p inj_n vdd ixp_dac trim_dac
xsa1 vdd 0 lim_p lim_n 0 sa1_q strongarm
xd2c vdd 0 lim_n lim_p vdd out ibn_d2c d2c
cw_lim_p lim_p 0 5f
cw_lim_n lim_n 0 5f

* OUTPUT LOAD
xbout out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_4
cout out_buf 0 50f

.csparam vhalf={vdd/2}
.csparam swing={swing}
.csparam tstop={tstop}
.option method=gear
.save v(level) v(pattern) v(out)

.control
* FLIP LEVEL
* Every point of the sweep goes through gmin stepping at ss_cold and ff_cold, so a 5 mV sweep first
* finds the flip's bracket, and a 0.5 mV sweep then runs across that bracket and 1 mV either side of
* it, on the grid of one 0.5 mV sweep from 0. The margin keeps the flip out of the fine sweep's first
* interval, where measure found no crossing in the limiter bench.
dc vlevel 0 $&swing 5m
meas dc coarse when v(out)=$&vhalf rise=1
let vlow = 5m * floor(coarse / 5m) - 1m
let vhigh = vlow + 7m
dc vlevel $&vlow $&vhigh 0.5m
meas dc flip when v(out)=$&vhalf rise=1
let flip_mv = 1e3 * flip
echo "flip_mv = $&flip_mv"

* PATTERN
* The 50 ps step limit (the print step) moves every output edge by the same 6.4 ps against a 10 ps
* limit at tt, so the widths and the skew stay within 0.1 ps, in a quarter of the time.
tran 0.05n $&tstop
set wr_singlescale
set wr_vecnames
wrdata model_chain.txt v(pattern) v(out)
.endc
.end
