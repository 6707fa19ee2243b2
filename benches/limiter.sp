limiter gain, bandwidth, tail margin and input offset at the zero-trim code

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
* ideal 20 uA sinks stand in for the bias block in this bench only
Ibp ibp 0 20u
Ixp ixp 0 20u

* TIA OUTPUT STAND-INS
* each TIA follower is a source behind 100 Ohm, with the difference split around 0.6 V
Vcm cm 0 0.6
Vdm dm 0 dc 0 ac 1
Et tsrc cm dm 0 0.5
Ed dsrc cm dm 0 -0.5
Rst tsrc in_t 100
Rsd dsrc in_d 100

* ZERO-TRIM CODE 64
Vone one 0 {vdd}
Vzero zero 0 0
Xb7 zero 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
Xb6 one 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
Xb5 zero 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xb4 zero 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xb3 zero 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xb2 zero 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xb1 zero 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xb0 zero 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xdac vdd 0 b7 b6 b5 b4 b3 b2 b1 b0 0 inj_p inj_n vdd ixp trim_dac

* HEADROOM PROBES
* The drawn limiter is simulated from its extracted netlist, whose devices carry other names, so
* each tail and pair is copied here with its terminals forced to the limiter's own nets, and the
* copies give vds and vdsat. The copies draw their current from the sources, not from vdd or the limiter.
Eprobe_vdd probe_vdd 0 vdd 0 1
Eprobe_out_n probe_out_n 0 out_n 0 1
Eprobe_out_p probe_out_p 0 out_p 0 1
Eprobe_o1n probe_o1n 0 xlim.o1n 0 1
Eprobe_o1p probe_o1p 0 xlim.o1p 0 1
Eprobe_o2n probe_o2n 0 xlim.o2n 0 1
Eprobe_o2p probe_o2p 0 xlim.o2p 0 1
Eprobe_o3n probe_o3n 0 xlim.o3n 0 1
Eprobe_o3p probe_o3p 0 xlim.o3p 0 1
Eprobe_o4n probe_o4n 0 xlim.o4n 0 1
Eprobe_o4p probe_o4p 0 xlim.o4p 0 1
Eprobe_s1 probe_s1 0 xlim.s1 0 1
Eprobe_s2 probe_s2 0 xlim.s2 0 1
Eprobe_s3 probe_s3 0 xlim.s3 0 1
Eprobe_s4 probe_s4 0 xlim.s4 0 1
Eprobe_s5 probe_s5 0 xlim.s5 0 1
Xprobe_t1 probe_s1 ibp probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=175 nf=35 l=0.5
Xprobe_p1a probe_o1n inj_p probe_s1 probe_s1 sky130_fd_pr__pfet_01v8_lvt w=72 nf=8 l=0.35
Xprobe_p1b probe_o1p inj_n probe_s1 probe_s1 sky130_fd_pr__pfet_01v8_lvt w=72 nf=8 l=0.35
Xprobe_t2 probe_s2 ibp probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=110 nf=22 l=0.5
Xprobe_p2a probe_o2n probe_o1p probe_s2 probe_s2 sky130_fd_pr__pfet_01v8_lvt w=22 nf=4 l=0.35
Xprobe_p2b probe_o2p probe_o1n probe_s2 probe_s2 sky130_fd_pr__pfet_01v8_lvt w=22 nf=4 l=0.35
Xprobe_t3 probe_s3 ibp probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=110 nf=22 l=0.5
Xprobe_p3a probe_o3n probe_o2p probe_s3 probe_s3 sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=0.35
Xprobe_p3b probe_o3p probe_o2n probe_s3 probe_s3 sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=0.35
Xprobe_t4 probe_s4 ibp probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=110 nf=22 l=0.5
Xprobe_p4a probe_o4n probe_o3p probe_s4 probe_s4 sky130_fd_pr__pfet_01v8_lvt w=18 nf=4 l=0.35
Xprobe_p4b probe_o4p probe_o3n probe_s4 probe_s4 sky130_fd_pr__pfet_01v8_lvt w=18 nf=4 l=0.35
Xprobe_t5 probe_s5 ibp probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=110 nf=22 l=0.5
Xprobe_p5a probe_out_n probe_o4p probe_s5 probe_s5 sky130_fd_pr__pfet_01v8_lvt w=16 nf=4 l=0.35
Xprobe_p5b probe_out_p probe_o4n probe_s5 probe_s5 sky130_fd_pr__pfet_01v8_lvt w=16 nf=4 l=0.35

* DEVICE UNDER TEST
Xlim vdd 0 in_t in_d inj_p inj_n out_p out_n ibp limiter
Cl_p out_p 0 20f
Cl_n out_n 0 20f

.control
set num_threads=1
save v(out_p) v(out_n) v(vdd) v(xdac.vcas) v(xdac.cp) v(xdac.cn) v(inj_p) v(xlim.o1p) v(xlim.o3p) vdd#branch

* INPUT OFFSET
* Every point of the sweep goes through gmin stepping at ss_cold, so a 2.5 mV sweep over the 25 mV
* range first finds the null's bracket, and a 0.25 mV sweep then runs across that bracket and 1 mV
* either side of it, on the grid of one 0.25 mV sweep over the whole range. The margin keeps the null
* out of the fine sweep's first interval: with the null there, measure found no crossing (a sample at
* ss_cold).
dc Vdm -25m 25m 2.5m
let vout = v(out_p) - v(out_n)
meas dc vcoarse when vout=0
let vlow = 2.5m * floor(vcoarse / 2.5m) - 1m
let vhigh = vlow + 4.5m
dc Vdm $&vlow $&vhigh 0.25m
let vout = v(out_p) - v(out_n)
meas dc vnull when vout=0
let offset = -vnull * 1000
echo "offset_mv = $&offset"

* LEVELS AND MARGINS AT THE NULL
alter Vdm dc = $&vnull
op
let tail_margin = 1
let margin = abs(@m.xprobe_t1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_t1.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_t2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_t2.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_t3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_t3.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_t4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_t4.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_t5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_t5.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p2b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p3b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p3b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p4b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p4b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p5a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p5a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xprobe_p5b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_p5b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let tail_margin_mv = tail_margin * 1000
echo "tail_margin_mv = $&tail_margin_mv"
let tail_vds = 2
let vds = abs(@m.xprobe_t1.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
let vds = abs(@m.xprobe_t2.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
let vds = abs(@m.xprobe_t3.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
let vds = abs(@m.xprobe_t4.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
let vds = abs(@m.xprobe_t5.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
echo "tail_vds_v = $&tail_vds"
echo "inj_cm_v = $&v(inj_p)"
echo "dac_vcas_v = $&v(xdac.vcas)"
echo "dac_cp_v = $&v(xdac.cp)"
echo "stage1_cm_v = $&v(xlim.o1p)"
echo "stage3_cm_v = $&v(xlim.o3p)"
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
