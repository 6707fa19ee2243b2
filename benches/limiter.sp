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

* DEVICE UNDER TEST
Xlim vdd 0 in_t in_d inj_p inj_n out_p out_n ibp limiter
Cl_p out_p 0 20f
Cl_n out_n 0 20f

.control
set num_threads=1
save v(out_p) v(out_n) v(vdd) v(xdac.vcas) v(xdac.cp) v(xdac.cn) v(inj_p) v(xlim.o1p) v(xlim.o3p) vdd#branch

* INPUT OFFSET
dc Vdm -25m 25m 0.25m
let vout = v(out_p) - v(out_n)
meas dc vnull when vout=0
let offset = -vnull * 1000
echo "offset_mv = $&offset"

* LEVELS AND MARGINS AT THE NULL
alter Vdm dc = $&vnull
op
let tail_margin = 1
let margin = abs(@m.xlim.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlim.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlim.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmt3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlim.xmt3.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmt4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlim.xmt4.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmt5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlim.xmt5.msky130_fd_pr__pfet_01v8[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp2b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp3b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp3b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp4b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp4b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp5a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp5a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let margin = abs(@m.xlim.xmp5b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlim.xmp5b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < tail_margin
  let tail_margin = margin
end
let tail_margin_mv = tail_margin * 1000
echo "tail_margin_mv = $&tail_margin_mv"
let tail_vds = 2
let vds = abs(@m.xlim.xmt1.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
let vds = abs(@m.xlim.xmt2.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
let vds = abs(@m.xlim.xmt3.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
let vds = abs(@m.xlim.xmt4.msky130_fd_pr__pfet_01v8[vds])
if vds < tail_vds
  let tail_vds = vds
end
let vds = abs(@m.xlim.xmt5.msky130_fd_pr__pfet_01v8[vds])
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
