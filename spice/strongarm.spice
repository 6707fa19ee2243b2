.subckt strongarm vdd vss inp inn clk q
* CLOCK INVERTER
Xckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives tail and reset gates
Xckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives tail and reset gates

* INPUT PAIR AND TAIL
Xtail ts clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch, low drop
Xinp xa inp ts ts sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 um2 for offset
Xinn xb inn ts ts sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 um2 for offset

* LATCH
Xlpa oa ob xa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.8 um2, offset divided by the pair gain
Xlpb ob oa xb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.8 um2, offset divided by the pair gain
Xlna oa ob vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, offset divided by the pair gain
Xlnb ob oa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, offset divided by the pair gain

* LATCH DUMMIES
* Each PMOS latch strip ends in a dummy finger at both sides. The gates are on vdd and the
* diffusion on both sides of each is xa or xb, so LVS keeps them as devices.
Xdpa1 xa vdd xa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xdpa2 xa vdd xa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xdpb1 xb vdd xb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xdpb2 xb vdd xb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=0.58 pd=4.29 ps=4.29

* RESET
Xrxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, adds little to the latch nodes
Xrxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, adds little to the latch nodes
Xroa oa clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, adds little to the latch nodes
Xrob ob clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, adds little to the latch nodes

* SR LATCH
* ob rises when inp > inn and sets q. Both sides rest low in reset, which holds q.
Xian sa oa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal load on both sides
Xiap sa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ equal load on both sides
Xibn sb ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal load on both sides
Xibp sb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ equal load on both sides
Xq1n q sb m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xq2n m1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xq1p q sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xq2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xb1n qb sa m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xb2n m2 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xb1p qb sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xb2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load

.ends
