* Osalume operating point of the output stage and Ra

.include $ROOT/analog/osalume_bias.spice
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

* trim at code 128, decide and azero low
xdut vdd 0 inp out out ibias pd range vdd 0 0 0 0 0 0 0 0 0 cmp osalume

* Replicas of the output's source switches and of Ra, outside the core. Each is
* given its twin's gate and drain voltages, read from the core's nets after a first
* operating point, so that it carries its twin's current. The extraction renumbers
* the core's devices, but keeps its nets.
vgsp gsp 0 0
vdsp dsp 0 0
xrsp dsp gsp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

vgsp2 gsp2 0 0
vdsp2 dsp2 0 0
xrsp2 dsp2 gsp2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

vgsn gsn 0 0
vdsn dsn 0 0
xrsn dsn gsn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

vgsn2 gsn2 0 0
vdsn2 dsn2 0 0
xrsn2 dsn2 gsn2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Ra's replica, 1 mV across its channel, which rests at vdd
vgra gra 0 0
vdra dra vdd -1m
xrra dra gra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op

* copy the twins' voltages to the replicas
let gate_sp = v(xdut.pdbuf)
let drain_sp = v(xdut.xc.sp)
let gate_sp2 = v(xdut.xc.r_enb)
let drain_sp2 = v(xdut.xc.sp2)
let gate_sn = v(xdut.en)
let drain_sn = v(xdut.xc.sn)
let gate_sn2 = v(xdut.xc.r_en)
let drain_sn2 = v(xdut.xc.sn2)
let gate_ra = v(xdut.vra)
alter vgsp dc = gate_sp
alter vdsp dc = drain_sp
alter vgsp2 dc = gate_sp2
alter vdsp2 dc = drain_sp2
alter vgsn dc = gate_sn
alter vdsn dc = drain_sn
alter vgsn2 dc = gate_sn2
alter vdsn2 dc = drain_sn2
alter vgra dc = gate_ra
op

* headroom of the class-AB control
let vfp_v = v(xdut.xc.vfp)
let vfn_room_v = {vdd} - v(xdut.xc.vfn)
let gap_v = v(xdut.xc.gp) - v(xdut.xc.gn)
print vfp_v vfn_room_v gap_v

* output quiescent currents, main devices and range fingers
let imp_ua = (i(vdsp) + i(vdsp2))*1e6
let imn_ua = -(i(vdsn) + i(vdsn2))*1e6
print imp_ua imn_ua

* Ra
let ra_kohm = 1e-3/i(vdra)/1e3
print ra_kohm
.endc
.end
