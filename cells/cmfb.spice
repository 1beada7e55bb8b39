* cmfb
.subckt cmfb outp outn cmc cmref vcm p1 p1b p2 p2b vdd vss

* hold caps
XCcp outp cmc sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCcn outn cmc sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* 0.3 pF each; small beside the ota2 load, large enough against ota1's cmc gates

* refresh caps
XCrp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCrn rtopn rbotn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* 0.3 pF each, equal to Cc; a smaller Cr left the output common mode recovering
* at about 0.8 per cycle after power-up

* phase 1 charge to vcm and cmref
* low-Vt gates still conduct at 0.9 V at ss_cold
XMvcmpn rtopp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvcmpp rtopp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrefpn rbotp p1 cmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrefpp rbotp p1b cmref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvcmnn rtopn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvcmnp rtopn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrefnn rbotn p1 cmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrefnp rbotn p1b cmref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 across Cc
XMoutpn rtopp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoutpp rtopp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcmcpn rbotp p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcmcpp rbotp p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoutnn rtopn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoutnp rtopn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcmcnn rbotn p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcmcnp rbotn p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
