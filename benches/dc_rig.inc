* CHANNEL WITH ITS LOGIC PINS AT DC
* The FSM pins hold the zero-trim codes with cal low, through the kit buffers inside taurx, so the
* AGC loop is closed and the blocks carry the bias block's currents and their real loads.
vfsm_t7 fsm_t7 0 {vdd}
vfsm_t6 fsm_t6 0 0
vfsm_t5 fsm_t5 0 0
vfsm_t4 fsm_t4 0 {vdd}
vfsm_t3 fsm_t3 0 0
vfsm_t2 fsm_t2 0 0
vfsm_t1 fsm_t1 0 0
vfsm_t0 fsm_t0 0 0
vfsm_a6 fsm_a6 0 {vdd}
vfsm_a5 fsm_a5 0 0
vfsm_a4 fsm_a4 0 0
vfsm_a3 fsm_a3 0 0
vfsm_a2 fsm_a2 0 0
vfsm_a1 fsm_a1 0 0
vfsm_a0 fsm_a0 0 0
vfsm_sa_clk fsm_sa_clk 0 0
vfsm_cal fsm_cal 0 0
vfsm_done fsm_done 0 {vdd}
.include spice/taurx.spice
xdut vdd 0 pd out cal_done
+ fsm_t7 fsm_t6 fsm_t5 fsm_t4 fsm_t3 fsm_t2 fsm_t1 fsm_t0
+ fsm_a6 fsm_a5 fsm_a4 fsm_a3 fsm_a2 fsm_a1 fsm_a0 fsm_sa_clk fsm_cal fsm_done sa_q1 sa_q0 taurx
xbout out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_4
cout out_buf 0 50f
