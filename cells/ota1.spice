* ota1
.subckt ota1 inp inn outp outn cmc cmref ib vdd vss

* local bias
XMbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.25 uA per w=4 finger from the 10 uA at ib; l=2 for output resistance and matching
XMvbnsrc vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=16 mult=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 40 uA at about the sinks' current density; vbn carries about 290 um of sink gate,
* and at 10 uA it reached 0.6 V only 1.6 us into a 1 us supply ramp
XMvbncsrc vbnc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* weak diode puts the folding nodes at 0.27 to 0.39 V over the corners; lower
* leaves the sinks near triode, and their drain capacitance (0.7 pF a side at
* ff_cold) sets the folding pole
XMvbpcsnk vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMvbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=3 ad=1.305 as=1.305 pd=9.58 ps=9.58
* weak diode leaves 0.26 to 0.35 V across the loads

* input pair
* The pair, sinks and loads are repeated instances, as drawn, so that each carries its
* own mismatch draw. Every m= instance passes mult as well, because the kit sizes the
* draw of an instance by its mult and would otherwise give it one finger's mismatch.
XMtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=128 mult=128 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 160 uA, l=2 like every current source on ib so the ratios hold
XMinp_1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinp_2 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinp_3 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinp_4 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinn_1 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinn_2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinn_3 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinn_4 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* body on the tail keeps the low-Vt pair inside 1.71 V at -40 C; 192/1 a side sits
* near weak inversion, so the pair's gm outweighs the sinks' in the summing-node noise

* folding sinks
XMsinkp_1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkp_2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkp_3 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkp_4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkp_5 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkp_6 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkp_7 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkp_8 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMcmcp_1 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMcmcp_2 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMsinkn_1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkn_2 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkn_3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkn_4 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkn_5 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkn_6 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkn_7 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMsinkn_8 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMcmcn_1 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMcmcn_2 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 130 uA a side at a high current density, so that their gm and noise stay near the
* pair's; they keep 90 mV above vdsat at -40 C. 2.75 um fingers let the replica take
* exactly an eighth of a side.

* cascodes
XMncp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMncn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* l=0.5 halves their gate load on the folding nodes
XMpcp outp vbpc loadp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMpcn outn vbpc loadn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMloadp_1 loadp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadp_2 loadp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadp_3 loadp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadp_4 loadp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadn_1 loadn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadn_2 loadn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadn_3 loadn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadn_4 loadn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 uA a side, so each side can slew 50 uA

* cmref replica
XMrtail rtail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrinp rfold inp rtail rtail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrinn rfold inn rtail rtail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrsink rfold vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=8 m=5 mult=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMrcmc rfold cmref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrnc cmref vbnc rfold vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrpc cmref vbpc rload vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMrload rload ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one eighth of a half circuit; its cmc sink is a cascoded diode, so cmref is the
* gate level that balances a half circuit

* cmc preset
XCcmcup vdd cmc sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* 1.5 pF: the supply ramp lifts cmc near its working level, so Cr has little
* charge to bring onto the 3.6 pF of cmc gates after power-up
.ends
