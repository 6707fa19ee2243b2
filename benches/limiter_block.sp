limiter alone: gain and bandwidth with the TIA source impedance, trim currents and the decision inputs as loads

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
* an ideal 20 uA sink stands in for the bias block
Ibp ibp 0 20u

* TIA OUTPUT STAND-INS
* each TIA follower is a source behind 100 Ohm, with the difference split around 0.6 V
Vcm cm 0 0.6
Vdm dm 0 dc 0 ac 1
Et tsrc cm dm 0 0.5
Ed dsrc cm dm 0 -0.5
Rst tsrc in_t 100
Rsd dsrc in_d 100

* TRIM CURRENTS AT THE ZERO-TRIM CODE
* At the zero-trim code the DAC sinks about 46 uA (191.5 units of 0.24 uA) from each leg.
* Its cascode drains are taken as 10 fF.
Iinj_p inj_p 0 46u
Iinj_n inj_n 0 46u
Cinj_p inj_p 0 10f
Cinj_n inj_n 0 10f

* DEVICE UNDER TEST
Xlim vdd 0 in_t in_d inj_p inj_n out_p out_n ibp limiter

* DECISION INPUTS AS LOAD
* SA1 and the converter each put one pfet_01v8_lvt input (W 32 um, L 0.5 um) on each output.
Vls ls 0 1.1
Vld ld 0 0.4
Xsa_p ld out_p ls ls sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsa_n ld out_n ls ls sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xdc_p ld out_p ls ls sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xdc_n ld out_n ls ls sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cw_p out_p 0 5f
Cw_n out_n 0 5f

.control
set num_threads=1
save v(out_p) v(out_n) vdd#branch

* NULL
* the gain is taken at the null, so a systematic offset can not rail the chain
dc Vdm -25m 25m 0.25m
let vout = v(out_p) - v(out_n)
meas dc vnull when vout=0
let null_mv = vnull * 1000
echo "null_mv = $&null_mv"

* LEVELS AT THE NULL
alter Vdm dc = $&vnull
op
echo "out_cm_v = $&v(out_p)"
let idd = -i(Vdd) * 1000
echo "idd_ma = $&idd"

* GAIN AND BANDWIDTH
ac dec 40 1k 5g
let gain = db(v(out_p) - v(out_n))
meas ac gain_db find gain at=1k
let corner_level = gain_db - 3
meas ac f3db when gain=corner_level fall=1
let f3db_mhz = f3db / 1e6
echo "gain_db = $&gain_db"
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
