.subckt limiter vdd vss in_t in_d inj_p inj_n out_p out_n ibp

* INPUT NETWORK
XRt_p in_t inj_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5  ; about 1 kOhm with its head, the trim DAC current drops across it
XRt_n in_d inj_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5  ; same as Rt_p, wide so the two legs match

* TAIL BIAS
* The diode and the tails are drawn from the same 5 um fingers, so nf follows the layout
* and the mirror ratios are finger counts. The pairs' nf is their drawn finger count too.
XMbias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10 nf=2 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; diode for the 20 uA from ibp

* STAGE 1
XMt1 s1 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=175 nf=35 l=0.5 ad=26.1 as=26.1 pd=190.44 ps=190.44  ; tail, 17.5 times the diode, about 340 uA, wide for a low vdsat under the input common mode
XMp1a o1n inj_p s1 s1 sky130_fd_pr__pfet_01v8_lvt w=72 nf=8 l=0.35 ad=10.44 as=11.745 pd=74.32 ps=83.61  ; input pair, area sets the offset, n-well to source
XMp1b o1p inj_n s1 s1 sky130_fd_pr__pfet_01v8_lvt w=72 nf=8 l=0.35 ad=10.44 as=11.745 pd=74.32 ps=83.61  ; matches Mp1a
XMn1a o1n o1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn1b o1p o1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn1a
* Each bleed is two segments in series, interdigitated with its twin. The second head adds
* resistance with no temperature coefficient, so the two segments are 1.1 to 1.2 um shorter
* than the single resistor they replace and give its value at ss_hot, where the gain is lowest.
XRb1a1 o1n m1a vss sky130_fd_pr__res_high_po w=2.85 l=12.155  ; bleed, sets the output level and is wide for matching
XRb1a2 m1a vss vss sky130_fd_pr__res_high_po w=2.85 l=12.155
XRb1b1 o1p m1b vss sky130_fd_pr__res_high_po w=2.85 l=12.155  ; matches Rb1a
XRb1b2 m1b vss vss sky130_fd_pr__res_high_po w=2.85 l=12.155

* STAGE 2
XMt2 s2 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=110 nf=22 l=0.5 ad=15.95 as=17.4 pd=116.38 ps=126.96  ; tail, 11 times the diode, about 210 uA
XMp2a o2n o1p s2 s2 sky130_fd_pr__pfet_01v8_lvt w=22 nf=4 l=0.35 ad=3.19 as=3.9875 pd=23.16 ps=28.95  ; pair at minimum length, tapered along the chain for bandwidth, n-well to source
XMp2b o2p o1n s2 s2 sky130_fd_pr__pfet_01v8_lvt w=22 nf=4 l=0.35 ad=3.19 as=3.9875 pd=23.16 ps=28.95  ; matches Mp2a
XMn2a o2n o2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn2b o2p o2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn2a
XRb2a1 o2n m2a vss sky130_fd_pr__res_high_po w=1.41 l=10.18  ; bleed, sets the output level
XRb2a2 m2a vss vss sky130_fd_pr__res_high_po w=1.41 l=10.18
XRb2b1 o2p m2b vss sky130_fd_pr__res_high_po w=1.41 l=10.18  ; matches Rb2a
XRb2b2 m2b vss vss sky130_fd_pr__res_high_po w=1.41 l=10.18

* STAGE 3
XMt3 s3 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=110 nf=22 l=0.5 ad=15.95 as=17.4 pd=116.38 ps=126.96  ; tail, 11 times the diode, about 210 uA
XMp3a o3n o2p s3 s3 sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=0.35 ad=2.9 as=3.625 pd=21.16 ps=26.45  ; pair at minimum length, tapered along the chain for bandwidth, n-well to source
XMp3b o3p o2n s3 s3 sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=0.35 ad=2.9 as=3.625 pd=21.16 ps=26.45  ; matches Mp3a
XMn3a o3n o3n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn3b o3p o3p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn3a
XRb3a1 o3n m3a vss sky130_fd_pr__res_high_po w=1.41 l=10.18  ; bleed, sets the output level
XRb3a2 m3a vss vss sky130_fd_pr__res_high_po w=1.41 l=10.18
XRb3b1 o3p m3b vss sky130_fd_pr__res_high_po w=1.41 l=10.18  ; matches Rb3a
XRb3b2 m3b vss vss sky130_fd_pr__res_high_po w=1.41 l=10.18

* STAGE 4
XMt4 s4 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=110 nf=22 l=0.5 ad=15.95 as=17.4 pd=116.38 ps=126.96  ; tail, 11 times the diode, about 210 uA
XMp4a o4n o3p s4 s4 sky130_fd_pr__pfet_01v8_lvt w=18 nf=4 l=0.35 ad=2.61 as=3.2625 pd=19.16 ps=23.95  ; pair at minimum length, tapered along the chain for bandwidth, n-well to source
XMp4b o4p o3n s4 s4 sky130_fd_pr__pfet_01v8_lvt w=18 nf=4 l=0.35 ad=2.61 as=3.2625 pd=19.16 ps=23.95  ; matches Mp4a
XMn4a o4n o4n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn4b o4p o4p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn4a
XRb4a1 o4n m4a vss sky130_fd_pr__res_high_po w=1.41 l=10.18  ; bleed, sets the output level
XRb4a2 m4a vss vss sky130_fd_pr__res_high_po w=1.41 l=10.18
XRb4b1 o4p m4b vss sky130_fd_pr__res_high_po w=1.41 l=10.18  ; matches Rb4a
XRb4b2 m4b vss vss sky130_fd_pr__res_high_po w=1.41 l=10.18

* STAGE 5
XMt5 s5 ibp vdd vdd sky130_fd_pr__pfet_01v8 w=110 nf=22 l=0.5 ad=15.95 as=17.4 pd=116.38 ps=126.96  ; tail, 11 times the diode, about 210 uA
XMp5a out_n o4p s5 s5 sky130_fd_pr__pfet_01v8_lvt w=16 nf=4 l=0.35 ad=2.32 as=2.9 pd=17.16 ps=21.45  ; pair at minimum length, tapered along the chain for bandwidth, n-well to source
XMp5b out_p o4n s5 s5 sky130_fd_pr__pfet_01v8_lvt w=16 nf=4 l=0.35 ad=2.32 as=2.9 pd=17.16 ps=21.45  ; matches Mp5a
XMn5a out_n out_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak clamp for large swings, kept small because it costs gain
XMn5b out_p out_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches Mn5a
XRb5a1 out_n m5a vss sky130_fd_pr__res_high_po w=1.41 l=9.28  ; bleed, sets the output level
XRb5a2 m5a vss vss sky130_fd_pr__res_high_po w=1.41 l=9.28
XRb5b1 out_p m5b vss sky130_fd_pr__res_high_po w=1.41 l=9.28  ; matches Rb5a
XRb5b2 m5b vss vss sky130_fd_pr__res_high_po w=1.41 l=9.28

.ends limiter
