.subckt taurx vdd vss pd out cal_done
+ fsm_t7 fsm_t6 fsm_t5 fsm_t4 fsm_t3 fsm_t2 fsm_t1 fsm_t0
+ fsm_a6 fsm_a5 fsm_a4 fsm_a3 fsm_a2 fsm_a1 fsm_a0 fsm_sa_clk fsm_cal fsm_done sa_q1 sa_q0

* BIAS
xbias vdd vss vx ibp_tia_t ibp_tia_d ixn_tia_t ixn_tia_d ibn_agc ixn_agc ibp_lim ixp_dac ibn_d2c bias

* TIA PAIR
xtia_t vdd vss pd tia_out vg ibp_tia_t ixn_tia_t dum_out tia
xtia_d vdd vss dum_in dum_out vg ibp_tia_d ixn_tia_d dum_out tia

* DUMMY PHOTODIODE
xdpd dum_in vdd vss dummy_pd

* AGC
xagc vdd vss tia_out dum_out vg cal out a6 a5 a4 a3 a2 a1 a0 pre_p pre_n isw ibn_agc ixn_agc agc

* LIMITER AND TRIM
xlim vdd vss tia_out dum_out inj_p inj_n lim_p lim_n ibp_lim limiter
xdac vdd vss t7 t6 t5 t4 t3 t2 t1 t0 cal inj_p inj_n isw ixp_dac trim_dac

* DECISION
* Light drives lim_n above lim_p, so the converter reads lim_n as its positive input.
xsa1 vdd vss lim_p lim_n sa_clk sa1_q strongarm
xsa2 vdd vss pre_p pre_n sa_clk sa2_q strongarm
xd2c vdd vss lim_n lim_p cal_done out ibn_d2c d2c

* LOGIC INTERFACE
xbt7 fsm_t7 vss vss vdd vdd t7 sky130_fd_sc_hd__buf_2
xbt6 fsm_t6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2
xbt5 fsm_t5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 fsm_t4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 fsm_t3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 fsm_t2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 fsm_t1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 fsm_t0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xba6 fsm_a6 vss vss vdd vdd a6 sky130_fd_sc_hd__buf_2
xba5 fsm_a5 vss vss vdd vdd a5 sky130_fd_sc_hd__buf_2
xba4 fsm_a4 vss vss vdd vdd a4 sky130_fd_sc_hd__buf_2
xba3 fsm_a3 vss vss vdd vdd a3 sky130_fd_sc_hd__buf_2
xba2 fsm_a2 vss vss vdd vdd a2 sky130_fd_sc_hd__buf_2
xba1 fsm_a1 vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
xba0 fsm_a0 vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
xbsa fsm_sa_clk vss vss vdd vdd sa_clk sky130_fd_sc_hd__buf_4
xbcal fsm_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xbdone fsm_done vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xbq1 sa2_q vss vss vdd vdd sa_q1 sky130_fd_sc_hd__buf_2
xbq0 sa1_q vss vss vdd vdd sa_q0 sky130_fd_sc_hd__buf_2

* WIRE ESTIMATES
cw_tia_out tia_out vss 10f
cw_dum_out dum_out vss 10f
cw_dum_in dum_in vss 5f
cw_vg vg vss 10f
cw_lim_p lim_p vss 5f
cw_lim_n lim_n vss 5f
cw_pre_p pre_p vss 5f
cw_pre_n pre_n vss 5f
cw_sa_clk sa_clk vss 10f
cw_cal cal vss 10f
cw_cal_done cal_done vss 5f
cw_vx vx vss 10f
cw_isw isw vss 10f
.ends taurx
