.subckt limiter vdd vss in_t in_d inj_p inj_n out_p out_n ibp

* INPUT NETWORK
XRt_p in_t inj_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5  ; about 1 kOhm with its head, the trim DAC current drops across it
XRt_n in_d inj_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5  ; same as Rt_p, wide so the two legs match
Cw_inj_p inj_p vss 5f  ; wire estimate
Cw_inj_n inj_n vss 5f  ; wire estimate

* TAIL BIAS
XMbias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; diode for the 20 uA from ibp
Cw_ibp ibp vss 10f  ; wire estimate, runs to every tail

* STAGE 1
XMt1 s1 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=175 l=0.5 ad=50.75 as=50.75 pd=350.6 ps=350.6  ; tail, 17.5 times the diode, about 320 uA, wide for a low vdsat under the input common mode
XMp1a o1n inj_p s1 s1 sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.6 ps=144.6  ; input pair, area sets the offset, n-well to source
XMp1b o1p inj_n s1 s1 sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.6 ps=144.6  ; matches Mp1a
XMn1a o1n o1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn1b o1p o1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn1a
XRb1a o1n vss vss sky130_fd_pr__res_high_po w=2.85 l=25.5  ; bleed, sets the output level and is wide for matching
XRb1b o1p vss vss sky130_fd_pr__res_high_po w=2.85 l=25.5  ; matches Rb1a
Cw_s1 s1 vss 10f  ; wire and n-well estimate
Cw_o1n o1n vss 5f  ; wire estimate
Cw_o1p o1p vss 5f  ; wire estimate

* STAGE 2
XMt2 s2 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6  ; tail, 11 times the diode, about 200 uA
XMp2a o2n o1p s2 s2 sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58  ; pair at minimum length, tapered along the chain for bandwidth, n-well to source
XMp2b o2p o1n s2 s2 sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58  ; matches Mp2a
XMn2a o2n o2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn2b o2p o2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn2a
XRb2a o2n vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5  ; bleed, sets the output level
XRb2b o2p vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5  ; matches Rb2a
Cw_s2 s2 vss 10f  ; wire and n-well estimate
Cw_o2n o2n vss 5f  ; wire estimate
Cw_o2p o2p vss 5f  ; wire estimate

* STAGE 3
XMt3 s3 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6  ; tail, 11 times the diode, about 200 uA
XMp3a o3n o2p s3 s3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; pair at minimum length, tapered along the chain for bandwidth, n-well to source
XMp3b o3p o2n s3 s3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; matches Mp3a
XMn3a o3n o3n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn3b o3p o3p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn3a
XRb3a o3n vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5  ; bleed, sets the output level
XRb3b o3p vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5  ; matches Rb3a
Cw_s3 s3 vss 10f  ; wire and n-well estimate
Cw_o3n o3n vss 5f  ; wire estimate
Cw_o3p o3p vss 5f  ; wire estimate

* STAGE 4
XMt4 s4 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6  ; tail, 11 times the diode, about 200 uA
XMp4a o4n o3p s4 s4 sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58  ; pair at minimum length, tapered along the chain for bandwidth, n-well to source
XMp4b o4p o3n s4 s4 sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58  ; matches Mp4a
XMn4a o4n o4n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn4b o4p o4p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn4a
XRb4a o4n vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5  ; bleed, sets the output level
XRb4b o4p vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5  ; matches Rb4a
Cw_s4 s4 vss 10f  ; wire and n-well estimate
Cw_o4n o4n vss 5f  ; wire estimate
Cw_o4p o4p vss 5f  ; wire estimate

* STAGE 5
XMt5 s5 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6  ; tail, 11 times the diode, about 200 uA
XMp5a out_n o4p s5 s5 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; pair at minimum length, tapered along the chain for bandwidth, n-well to source
XMp5b out_p o4n s5 s5 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; matches Mp5a
XMn5a out_n out_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn5b out_p out_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn5a
XRb5a out_n vss vss sky130_fd_pr__res_high_po w=1.41 l=19.7  ; bleed, sets the output level
XRb5b out_p vss vss sky130_fd_pr__res_high_po w=1.41 l=19.7  ; matches Rb5a
Cw_s5 s5 vss 10f  ; wire and n-well estimate
Cw_out_n out_n vss 10f  ; wire estimate
Cw_out_p out_p vss 10f  ; wire estimate

.ends limiter
