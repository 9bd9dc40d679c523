* Osalume trim after wake-up

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

.param range_1n=1
.param code=0

* controls: power-down falls at 2 us; the operating point is taken active
vpd pdsrc 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k
vrange rangesrc 0 {range_1n*vdd}
rrange rangesrc range 1k

* input at 0.9 V
vin insrc 0 0.9
rin insrc inp 1k

* line, discharged at the start
cline out 0 {500p*(1+range_1n)}
.ic v(out)=0

* trim code, held through power-down
vt7 trim7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vt6 trim6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vt5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 0 {vdd*(code - 2*floor(code/2))}

xdut vdd 0 inp out out ibias pd range trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 cmp osalume

.control
set num_threads=1

* take the offset at the operating point
op
let vos = (v(out) - v(inp))*1e3
setplot const
let vos_op_mv = op1.vos
print vos_op_mv

* take it again 20 us after pd falls
save v(out) v(inp)
tran 5n 22u
meas tran out_late find v(out) at=22u
meas tran inp_late find v(inp) at=22u
let vos_late_mv = (out_late - inp_late)*1e3
let shift_mv = abs(vos_late_mv - const.vos_op_mv)
print vos_late_mv shift_mv
.endc
.end
