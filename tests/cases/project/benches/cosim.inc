.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fsm.vvp"]
