.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db ck vdd vss

* clock input
XMPin1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNin1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bench clock
XMPin2 clkt clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNin2 clkt clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator clock
XMPck ck clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNck ck clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 30 fF of comparator clock

* phase 1 non-overlap
XMPnor1a nor1_s clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x width
XMPnor1b n1 p2d nor1_s vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNnor1a n1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNnor1b n1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPf1_0 f1_0 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf1_0 f1_0 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
XMPf1_1 f1_1 f1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf1_1 f1_1 f1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPf1_2 f1_2 f1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf1_2 f1_2 f1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPf1_3 f1_3 f1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf1_3 f1_3 f1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 outputs
XMNtg1 a1 vdd f1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the inverter beside it
XMPtg1 a1 vss f1_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPm1 b1 f1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNm1 b1 f1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPo1 p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNo1 p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 fF of switch gates
XMPob1 p1b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNob1 p1b a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 delayed
XMPd1_0 d1_0 f1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd1_0 d1_0 f1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for the 1 to 2 ns delay
XMPd1_1 d1_1 d1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd1_1 d1_1 d1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPd1_2 d1_2 d1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd1_2 d1_2 d1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPd1_3 d1_3 d1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd1_3 d1_3 d1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNtgd1 ad1 vdd d1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPtgd1 ad1 vss d1_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPmd1 bd1 d1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNmd1 bd1 d1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPod1 p1d bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNod1 p1d bd1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 300 fF of switch gates
XMPodb1 p1db ad1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNodb1 p1db ad1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 2 non-overlap
XMPnor2a nor2_s clkt vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x width
XMPnor2b n2 p1d nor2_s vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNnor2a n2 clkt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNnor2b n2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPf2_0 f2_0 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf2_0 f2_0 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
XMPf2_1 f2_1 f2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf2_1 f2_1 f2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPf2_2 f2_2 f2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf2_2 f2_2 f2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPf2_3 f2_3 f2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf2_3 f2_3 f2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 outputs
XMNtg2 a2 vdd f2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the inverter beside it
XMPtg2 a2 vss f2_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPm2 b2 f2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNm2 b2 f2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPo2 p2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNo2 p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 fF of switch gates
XMPob2 p2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNob2 p2b a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 delayed
XMPd2_0 d2_0 f2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd2_0 d2_0 f2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for the 1 to 2 ns delay
XMPd2_1 d2_1 d2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd2_1 d2_1 d2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPd2_2 d2_2 d2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd2_2 d2_2 d2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPd2_3 d2_3 d2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd2_3 d2_3 d2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNtgd2 ad2 vdd d2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPtgd2 ad2 vss d2_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPmd2 bd2 d2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNmd2 bd2 d2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPod2 p2d bd2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNod2 p2d bd2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 300 fF of switch gates
XMPodb2 p2db ad2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNodb2 p2db ad2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends clockgen
