* Osalume operating point of the output stage and Ra

.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* controls: active
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 {range_1n*vdd}
rrange rangesrc range 1k

* input at 0.9 V
vin insrc 0 0.9
rin insrc inp 1k

cline out 0 {500p*(1+range_1n)}

xdut vdd 0 inp out out ibias pd range osalume

* Replicas of the output's source switches and of Ra, outside the core. Each copies
* its twin's gate and drain voltages from the core's nets, so that it carries its
* twin's current; the extraction renumbers the core's devices, but keeps its nets.
egsp gsp 0 xdut.pdbuf 0 1
edsp dsp 0 xdut.xc.xo.sp 0 1
vsp dsp dsp_i 0
xrsp dsp_i gsp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

egsp2 gsp2 0 xdut.xc.r_enb 0 1
edsp2 dsp2 0 xdut.xc.xo.sp2 0 1
vsp2 dsp2 dsp2_i 0
xrsp2 dsp2_i gsp2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

egsn gsn 0 xdut.en 0 1
edsn dsn 0 xdut.xc.xo.sn 0 1
vsn dsn_i dsn 0
xrsn dsn_i gsn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

egsn2 gsn2 0 xdut.xc.r_en 0 1
edsn2 dsn2 0 xdut.xc.xo.sn2 0 1
vsn2 dsn2_i dsn2 0
xrsn2 dsn2_i gsn2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Ra's replica, 1 mV across its channel, which rests at vdd
egra gra 0 xdut.vra 0 1
vra dra_i vdd -1m
xrra dra_i gra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op

* headroom of the class-AB control
let vfp_v = v(xdut.xc.xo.vfp)
let vfn_room_v = {vdd} - v(xdut.xc.xo.vfn)
let gap_v = v(xdut.xc.gp) - v(xdut.xc.gn)
print vfp_v vfn_room_v gap_v

* output quiescent currents, main devices and range fingers
let imp_ua = -(i(vsp) + i(vsp2))*1e6
let imn_ua = -(i(vsn) + i(vsn2))*1e6
print imp_ua imn_ua

* Ra
let ra_kohm = 1e-3/i(vra)/1e3
print ra_kohm
.endc
.end
