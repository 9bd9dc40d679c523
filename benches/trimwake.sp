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
.param code_high = {vdd}
.include $ROOT/benches/code.inc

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
