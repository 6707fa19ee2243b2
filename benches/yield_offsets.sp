yield offsets: SA1, SA2 and the converter of one mismatch sample
* The command bench taurx.yield_bench puts the corner's header and cells ahead of this deck. The
* comparators are instances of their own, drawn from the same mismatch as those in the channel.
.param vcm=0.475 tper=10n
.param center1=0 center2=0 width=20m nstrobe=20 tri=20m
.csparam center1={center1}
.csparam center2={center2}
.csparam width={width}
.csparam nstrobe={nstrobe}
.param tramp={nstrobe*tper}
.csparam tper={tper}
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

* CLOCK
vck ck0 0 pulse(0 {vdd} {tper/2} 0.5n 0.5n {tper/2-0.5n} {tper})
xckbuf ck0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* SA1 AND SA2
* Each difference ramps across the window over every strobe, as on the strongarm bench.
bvd1 vd1 0 v = {center1} - {width} + 2*{width}*time/{tramp}
bvd2 vd2 0 v = {center2} - {width} + 2*{width}*time/{tramp}
bp1 p1_s 0 v = {vcm} + 0.5*v(vd1)
bn1 n1_s 0 v = {vcm} - 0.5*v(vd1)
bp2 p2_s 0 v = {vcm} + 0.5*v(vd2)
bn2 n2_s 0 v = {vcm} - 0.5*v(vd2)
rp1 p1_s p1 5k
rn1 n1_s n1 5k
rp2 p2_s p2 5k
rn2 n2_s n2 5k
xsa1 vdd 0 p1 n1 clk q1 strongarm
xsa2 vdd 0 p2 n2 clk q2 strongarm
xq1 q1 0 0 vdd vdd q1b sky130_fd_sc_hd__buf_2
xq2 q2 0 0 vdd vdd q2b sky130_fd_sc_hd__buf_2

* CONVERTER
* A triangle up and down over the run; the two crossings are averaged to cancel the delay.
xbias vddb 0 vx vddb vddb 0 0 0 0 vddb vddb ibn bias
ven en0 0 pwl(0 0 5n 0 5.5n {vdd})
xenbuf en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
bvd3 vd3 0 v = time < {tramp/2} ? (-{tri} + 4*{tri}*time/{tramp}) : ({tri} - 4*{tri}*(time - {tramp/2})/{tramp})
bp3 p3_s 0 v = {vcm} + 0.5*v(vd3)
bn3 n3_s 0 v = {vcm} - 0.5*v(vd3)
rp3 p3_s p3 5k
rn3 n3_s n3 5k
xd2c vdd 0 p3 n3 en out ibn d2c
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_4
cload out 0 50f

.save v(q1) v(q2) v(out) v(vd3)

.control
* ONE RAMP
* 2 mV steps over +-20 mV, five sigma of either comparator, so a found SA offset is within 1 mV of
* the step's centre. The 0.05 ns step moves it by up to about 1 mV more against the strongarm
* bench's finer search. The converter's triangle spans the same 200 ns, twice as fast as with 40
* strobes; averaging its two crossings cancels most of its delay. SA1 and the converter sit
* behind the limiter's gain of about 100 and SA2 behind the preamp's of about 20, so either shows
* at the TIA output as a few tens of uV at most. An offset outside the window, or a converter that
* never flips, is printed as 99 mV.
let tstop = (nstrobe + 1)*tper
tran 0.05n $&tstop
let step = 2*width/nstrobe
let sa1_mv = 99
let sa2_mv = 99
let converter_mv = 99
let tflip1 = -1
let tflip2 = -1
let tup = -1
let tdown = -1
meas tran tflip1 when v(q1)=$&vhalf rise=1 td=$&tper
meas tran tflip2 when v(q2)=$&vhalf rise=1 td=$&tper
meas tran tup when v(out)=$&vhalf rise=1 td=20n
meas tran tdown when v(out)=$&vhalf fall=1 td=20n
if tflip1 gt 0
  let sa1_mv = 1e3*(center1 - width + step*floor((tflip1 - 0.5*tper)/tper) - 0.5*step)
end
if tflip2 gt 0
  let sa2_mv = 1e3*(center2 - width + step*floor((tflip2 - 0.5*tper)/tper) - 0.5*step)
end
if tup gt 0
  if tdown gt 0
    meas tran vup find v(vd3) at=$&tup
    meas tran vdown find v(vd3) at=$&tdown
    let converter_mv = 1e3*(vup + vdown)/2
  end
end
echo "sa1_mv = $&sa1_mv"
echo "sa2_mv = $&sa2_mv"
echo "converter_mv = $&converter_mv"
.endc
.end
