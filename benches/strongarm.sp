strongarm offset and decision time
.param vcm=0.475 tper=10n od=0.5m
.param mode=0 vcenter=0 vwidth=30m nstrobe=60 vos=0
.param tramp={nstrobe*tper}
.csparam tper={tper}
.csparam tslow={4*tper}
.csparam vhalf={vdd/2}
.csparam tstop2={4*tper}

vdd vdd 0 {vdd}

* CLOCK AND OUTPUT THROUGH KIT BUFFERS
vck ck0 0 pulse(0 {vdd} {tper/2} 0.5n 0.5n {tper/2-0.5n} {tper})
xckbuf ck0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xsa vdd 0 inp inn clk q strongarm
xqbuf q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
cq qbuf 0 5f

* INPUTS
* Mode 0 ramps the difference across the window over every strobe. Mode 1 steps it around the
* found offset, changing only while clk is low, for one rising and one falling decision. The
* first strobe after the operating point is not used, because the latch may start in either state.
bvd vd 0 v = {mode} < 0.5 ? ({vcenter} - {vwidth} + 2*{vwidth}*time/{tramp}) : ((time > {2.25*tper} && time < {3.25*tper}) ? {vos}+{od} : {vos}-{od})
binp inp_s 0 v = {vcm} + 0.5*v(vd)
binn inn_s 0 v = {vcm} - 0.5*v(vd)
* The limiter's last stage drives SA1 through about 5 kOhm, its bleed resistor.
rsp inp_s inp 5k
rsn inn_s inn 5k

.save v(clk) v(q)

.control
* COARSE AND FINE RAMPS
* The first ramp takes 1 mV steps over +-30 mV, the second 0.125 mV steps over +-1.5 mV around
* the first result. An offset outside the first window is reported as 99 mV. Searches strobe
* every 10 ns and the decision run every 40 ns, so a slow corner can regenerate within its high
* phase. Keep the 0.02 ns step, because a coarser one moves the found offset by up to 0.5 mV.
set center = 0
set found = 1
set vwide = 30e-3
set nramp = 60
foreach pass 1 2
  if $pass eq 2
    set vwide = 1.5e-3
    set nramp = 24
  end
  alterparam vcenter=$center
  alterparam vwidth=$vwide
  alterparam nstrobe=$nramp
  reset
  let tstop1 = ($nramp + 1)*tper
  tran 0.02n $&tstop1
  let tflip = -1
  meas tran tflip when v(q)=$&vhalf rise=1 td=$&tper
  if tflip lt 0
    set found = 0
  else
    let step = 2*$vwide/$nramp
    let kedge = floor((tflip - 0.5*tper)/tper)
    let vfound = $center - $vwide + step*kedge - 0.5*step
    set center = "$&vfound"
  end
end
let offset_mv = 99
if $found gt 0
  let offset_mv = $center*1e3
end
echo "offset_mv = $&offset_mv"

* DECISION AT 0.5 MV OVERDRIVE
alterparam mode=1
set slowper = "$&tslow"
alterparam tper=$slowper
alterparam vos=$center
reset
tran 0.01n $&tstop2
let trise = 99e-9
let tfall = 99e-9
let tclk2 = 2.5*tper
let tclk3 = 3.5*tper
meas tran trise trig v(clk) val=$&vhalf rise=3 targ v(q) val=$&vhalf rise=1 td=$&tclk2
meas tran tfall trig v(clk) val=$&vhalf rise=4 targ v(q) val=$&vhalf fall=1 td=$&tclk3
let decision_ns = 1e9*max(trise, tfall)
echo "decision_ns = $&decision_ns"
.endc
.end
