* ota2
.subckt ota2 inp inn outp outn cmc cmref ib vdd vss

* local bias
XMbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.25 uA per unit from the 10 uA at ib
XMvbnsrc vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 10 uA so vbn charges its sink gates within the supply ramp
XMvbncsrc vbnc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvbpcsnk vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMvbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2.5 uA cascode branches; diodes at a quarter of the ota1 aspect

* input pair
* repeated instances and mult as in ota1
XMtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40 uA
XMinp_1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinp_2 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinn_1 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinn_2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* folding sinks
XMsinkp_1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMsinkp_2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMsinkp_3 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMsinkp_4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMcmcp_1 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMcmcp_2 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMsinkn_1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMsinkn_2 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMsinkn_3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMsinkn_4 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMcmcn_1 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMcmcn_2 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 30 uA a side, a sixth on cmc

* cascodes
XMncp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMncn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpcp outp vbpc loadp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpcn outn vbpc loadn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMloadp_1 loadp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadp_2 loadp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadn_1 loadn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadn_2 loadn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA a side

* cmref replica
XMrtail rtail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrinp rfold inp rtail rtail sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrinn rfold inn rtail rtail sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrsink rfold vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrcmc rfold cmref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrnc cmref vbnc rfold vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrpc cmref vbpc rload vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrload rload ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one quarter of a half circuit

* cmc preset
XCcmcup vdd cmc sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* 0.6 pF against 0.9 pF of cmc gates, as in ota1

* wire estimate
Cwoutp outp vss 10f
* wire estimate
Cwoutn outn vss 10f
.ends
