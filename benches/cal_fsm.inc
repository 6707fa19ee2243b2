* CALIBRATION FSM
* The RTL runs in Icarus through d_cosim; the bridges stand for its flip-flops' pins, and the
* kit buffers inside taurx give the edges and loads that reach the analog blocks.
* One threshold for both senses: a band between in_low and in_high would pass an unknown state, and
* Verilog takes 0 to x and x to 1 as two rising edges of clk.
afsm_in [clk en sa_q1 sa_q0] [d_clk d_en d_sa1 d_sa0] fsm_in
.model fsm_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
afsm [d_clk d_en d_sa1 d_sa0]
+ [d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_sa_clk d_cal d_done] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/taurx_cal.vvp"]
afsm_out [d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_sa_clk d_cal d_done]
+ [fsm_t7 fsm_t6 fsm_t5 fsm_t4 fsm_t3 fsm_t2 fsm_t1 fsm_t0 fsm_a6 fsm_a5 fsm_a4 fsm_a3 fsm_a2 fsm_a1 fsm_a0
+ fsm_sa_clk fsm_cal fsm_done] fsm_out
.model fsm_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
