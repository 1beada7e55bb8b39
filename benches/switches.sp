jarrah-loop switches: on-resistance of every switch kind over its signal range
* Each switch of the sweeps carries 10 mV from its out node to its in node, so Ron = 10 mV / I.

Vdd vdd 0 {vdd}

* bootstrapped switch, measured while on after one off phase
Von on 0 pulse(0 {vdd} 50n 0.2n 0.2n 200n 400n)
Vonb onb 0 pulse({vdd} 0 50n 0.2n 0.2n 200n 400n)
Vbin bin 0 dc 0.9
Vbdel bout bin dc 10m
X1 bin bout on onb vdd 0 bootsw

* bootstrapped switch sampling onto 1 pF through the source's 1 kOhm, for its turn-off
Vqin qsrc 0 dc 0.9
Rqin qsrc qin_r 1k
Vqdel qin_r qin dc 0
X2 qin qout on onb vdd 0 bootsw
Cq qout 0 1p

* drawn input switch of integrator1 in phase 1, input at 1.35 V with a 20 mV step at 110 ns
Ibias 0 ibias 10u
Xbias ibias ib1 ib2 vdd 0 bias
Vib2 ib2 0 1
Vdp vdpsrc 0 pwl(0 1.35 110n 1.35 110.2n 1.37)
Rdp vdpsrc vdpin 1k
Vdsense vdpin dvinp dc 0
Vdn dvinnsrc 0 dc 0.45
Rdn dvinnsrc dvinn 1k
Vdrefp drefpsrc 0 dc 1.35
Rdrefp drefpsrc drefp 10
Vdrefn drefnsrc 0 dc 0.45
Rdrefn drefnsrc drefn 10
Vdvcm dvcm 0 dc 0.9
Vdvcmi dvcmi 0 dc 0.54
Vdvtrp dvtrp 0 dc 0.72
Vdvtrn dvtrn 0 dc 0.63
Vdhi dhi 0 dc {vdd}
Vsmp dsmp 0 pulse(0 {vdd} 60n 0.5n 0.5n 200n 400n)
Vsmpb dsmpb 0 pulse({vdd} 0 60n 0.5n 0.5n 200n 400n)
Xint1 dvinp dvinn drefp drefn dvcm dvcmi dvtrp dvtrn dhi 0 dhi 0 0 dhi 0 dhi
+ 0 dhi 0 dhi dsmp dsmpb 0 dhi 0 0 0 0 0 0 0 0 0 0
+ ib1 dx1p dx1n vdd 0 integrator1

* NMOS at refn, vcmi and the summing nodes
Vnin nin 0 dc 0.45
Vndel nout nin dc 10m
XMn nout vdd nin 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS at refp
Vpin pin 0 dc 1.35
Vpdel pout pin dc 10m
XMp pout 0 pin vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* low-Vt trim tap switch
Vtin tin 0 dc 0.63
Vtdel tout tin dc 10m
XMt tout vdd tin 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-Vt CMFB transmission gate
Vgin gin 0 dc 0.9
Vgdel gout gin dc 10m
XMgn gout vdd gin 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp gout 0 gin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* NMOS switch
set names = ( v0p45 v0p5 v0p54 v0p55 v0p6 v0p65 )
set kk = 1
foreach v 0.45 0.5 0.54 0.55 0.6 0.65
  alter vnin dc = $v
  op
  let ron = 0.01 / abs(i(vndel)) / 1e3
  echo "ron_kohm_nsw_$names[$kk] = $&ron"
  let k = $kk + 1
  set kk = "$&k"
end

* PMOS switch
op
let ron = 0.01 / abs(i(vpdel)) / 1e3
echo "ron_kohm_psw_v1p35 = $&ron"

* trim switch
set names = ( v0p63 v0p72 )
set kk = 1
foreach v 0.63 0.72
  alter vtin dc = $v
  op
  let ron = 0.01 / abs(i(vtdel)) / 1e3
  echo "ron_kohm_trimsw_$names[$kk] = $&ron"
  let k = $kk + 1
  set kk = "$&k"
end

* CMFB transmission gate
set names = ( v0p6 v0p7 v0p8 v0p9 v1p0 v1p1 v1p2 )
set kk = 1
foreach v 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vgin dc = $v
  op
  let ron = 0.01 / abs(i(vgdel)) / 1e3
  echo "ron_kohm_cmfbtg_$names[$kk] = $&ron"
  let k = $kk + 1
  set kk = "$&k"
end

* bootstrapped switch
* The current is averaged 50 to 90 ns into the on phase, on a 0.1 ns grid.
set names = ( v0p3 v0p4 v0p5 v0p6 v0p7 v0p8 v0p9 v1p0 v1p1 v1p2 v1p3 v1p4 v1p5 )
set kk = 1
set worst = 0
foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vbin dc = $v
  tran 0.1n 150n
  linearize vbdel#branch
  if length(time) ne 1501
    echo "ERROR: bootsw run at $v V did not reach 150 ns"
    quit 1
  end
  let iav = mean(vbdel#branch[1000,1400])
  let ron = 0.01 / abs(iav) / 1e3
  echo "ron_kohm_bootsw_$names[$kk] = $&ron"
  if ron gt $worst
    set worst = "$&ron"
  end
  let k = $kk + 1
  set kk = "$&k"
end

* input sampling time constant, (1 kOhm + Ron) x 1 pF
let tau = 1 + $worst
echo "tau_in_ns = $&tau"

* charge drawn from the input over the turn-off edge (on falls at 250 ns) and the dip
* of top below vdd, at ngspice's own time points
set names = ( v0p45 v0p9 v1p35 )
set kk = 1
foreach v 0.45 0.9 1.35
  alter vqin dc = $v
  tran 0.1n 400n
  meas tran qoff integ vqdel#branch from=249n to=280n
  let qoff_fc = qoff * 1e15
  echo "bootsw_qoff_fc_$names[$kk] = $&qoff_fc"
  let dip = v(vdd) - v(x2.top)
  meas tran dipmax max dip from=40n to=400n
  let dip_mv = dipmax * 1e3
  echo "bootsw_top_dip_mv_$names[$kk] = $&dip_mv"
  let k = $kk + 1
  set kk = "$&k"
end

* drawn input switch: Ohm's law across it while the step charges Cs1
let rdrawn = (v(dvinp) - v(xint1.bsp)) / i(vdsense)
meas tran rdavg avg rdrawn from=110.5n to=112.5n
let ron_drawn = rdavg / 1e3
echo "ron_kohm_drawn_inp_v1p35 = $&ron_drawn"
.endc
.end
