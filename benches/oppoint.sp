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

.control
set num_threads=1
op

* headroom of the class-AB control
let vfp_v = v(xdut.xc.xo.vfp)
let vfn_room_v = {vdd} - v(xdut.xc.xo.vfn)
let gap_v = v(xdut.xc.gp) - v(xdut.xc.gn)
print vfp_v vfn_room_v gap_v

* output quiescent currents, main devices and range fingers
let imp_ua = (@m.xdut.xc.xo.xmp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xc.xo.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let imn_ua = (@m.xdut.xc.xo.xmn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xc.xo.xmn2.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
print imp_ua imn_ua

* Ra from its channel conductance
let ra_kohm = 1e-3/@m.xdut.xc.x3.xra.msky130_fd_pr__pfet_01v8_lvt[gds]
print ra_kohm
.endc
.end
