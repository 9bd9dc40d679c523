* Osalume trim held through the settling steps

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

.param code=0

* controls: active, 500 pF range
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 0
rrange rangesrc range 1k

* input steps 0.8 V to 1.3 V at 1 us and back at 21 us, 10 ns edges
vin insrc 0 dc 0.8 pwl(0 0.8 1u 0.8 1.01u 1.3 21u 1.3 21.01u 0.8)
rin insrc inp 1k

cline out 0 500p

* trim code
.param code_high = {vdd}
.include $ROOT/benches/code.inc

xdut vdd 0 inp out out ibias pd range trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 cmp osalume

.control
set num_threads=1

* take the offset at the operating point at each input level
op
let vos = (v(out) - v(inp))*1e3
alter vin dc = 1.3
op
let vos = (v(out) - v(inp))*1e3
setplot const
let low_op_mv = op1.vos
let high_op_mv = op2.vos
print low_op_mv high_op_mv

* take it again 20 us after each step
save v(out) v(inp)
tran 5n 41u
meas tran out_high find v(out) at=21u
meas tran inp_high find v(inp) at=21u
meas tran out_low find v(out) at=41u
meas tran inp_low find v(inp) at=41u
let high_shift_mv = abs((out_high - inp_high)*1e3 - const.high_op_mv)
let low_shift_mv = abs((out_low - inp_low)*1e3 - const.low_op_mv)
let shift_mv = high_shift_mv
if low_shift_mv > shift_mv
  let shift_mv = low_shift_mv
end
print high_shift_mv low_shift_mv shift_mv
.endc
.end
