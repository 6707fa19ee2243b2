* CLOCK AND ENABLE
vclk clk_s 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 pwl(0 0 {enable_at} 0 {enable_at + 0.5e-9} {vdd})
xbclk clk_s 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
xben en_s 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__buf_2
.include benches/cal_fsm.inc

* CHANNEL
.include spice/taurx.spice
xdut vdd 0 pd out cal_done
+ fsm_t7 fsm_t6 fsm_t5 fsm_t4 fsm_t3 fsm_t2 fsm_t1 fsm_t0
+ fsm_a6 fsm_a5 fsm_a4 fsm_a3 fsm_a2 fsm_a1 fsm_a0 fsm_sa_clk fsm_cal fsm_done sa_q1 sa_q0 taurx

* OUTPUT LOAD
xbout out 0 0 vdd_bench vdd_bench out_buf sky130_fd_sc_hd__buf_4
cout out_buf 0 50f
