trim DAC step and DNL at the limiter input

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
* ideal 20 uA sinks stand in for the bias block in this bench only
Ibp ibp 0 20u
Ixp ixp 0 20u

* TIA OUTPUT STAND-INS
Vt in_ts 0 0.6
Vd in_ds 0 0.6
Rst in_ts in_t 100
Rsd in_ds in_d 100

* CODE
* the swept code is split into bits that drive the kit buffers at CMOS levels
Vcode code 0 0
Bc7 c7 0 V = {vdd} * (floor(V(code) / 128) - 2 * floor(V(code) / 256))
Bc6 c6 0 V = {vdd} * (floor(V(code) / 64) - 2 * floor(V(code) / 128))
Bc5 c5 0 V = {vdd} * (floor(V(code) / 32) - 2 * floor(V(code) / 64))
Bc4 c4 0 V = {vdd} * (floor(V(code) / 16) - 2 * floor(V(code) / 32))
Bc3 c3 0 V = {vdd} * (floor(V(code) / 8) - 2 * floor(V(code) / 16))
Bc2 c2 0 V = {vdd} * (floor(V(code) / 4) - 2 * floor(V(code) / 8))
Bc1 c1 0 V = {vdd} * (floor(V(code) / 2) - 2 * floor(V(code) / 4))
Bc0 c0 0 V = {vdd} * (floor(V(code)) - 2 * floor(V(code) / 2))
Xb7 c7 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xb0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
Xdac vdd 0 b7 b6 b5 b4 b3 b2 b1 b0 0 inj_p inj_n vdd ixp trim_dac
Xlim vdd 0 in_t in_d inj_p inj_n out_p out_n ibp limiter

.control
set num_threads=1
save v(inj_p) v(inj_n)
* codes are placed at the middle of each integer so the floor never sits on a bit edge
dc Vcode 0.5 255.5 1
let dif = (v(inj_p) - v(inj_n)) * 1000

* STEP AND DNL
let lsb_mv = (dif[255] - dif[0]) / 255
let dnl = (dif[1,255] - dif[0,254]) / lsb_mv - 1
let dnl_all = vecmax(abs(dnl))
let dnl_used = vecmax(abs(dnl[16,191]))
let inl = (dif - dif[0]) / lsb_mv - vector(256)
let inl_lsb = vecmax(abs(inl))
echo "lsb_mv = $&lsb_mv"
echo "dnl_lsb = $&dnl_all"
echo "dnl_search_lsb = $&dnl_used"
echo "inl_lsb = $&inl_lsb"

* ZERO-TRIM POINT
let code_axis = vector(256)
let zero_code = 0
let k = 0
while k < 255
  if dif[k] < 0
    if dif[k + 1] >= 0
      let zero_code = k - dif[k] / (dif[k + 1] - dif[k])
    end
  end
  let k = k + 1
end
echo "zero_code = $&zero_code"
let code64_mv = dif[64]
echo "code64_mv = $&code64_mv"
.endc
.end
