* Osalume range change while active, 500 pF line

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* controls: active; range rises at 5 us and falls at 15 us, 10 ns edges
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 pwl(0 0 5u 0 5.01u {vdd} 15u {vdd} 15.01u 0)
rrange rangesrc range 1k

* input at 0.9 V
vin insrc 0 0.9
rin insrc inp 1k

cline out 0 500p

* trim at code 128, decide and azero low
xdut vdd 0 inp out out ibias pd range vdd 0 0 0 0 0 0 0 0 0 cmp osalume

.control
set num_threads=1
save v(out) v(inp)
tran 2n 25u
let error_mv = (v(out) - v(inp))*1e3
meas tran rise_high_mv max error_mv from=5u to=15u
meas tran rise_low_mv min error_mv from=5u to=15u
meas tran fall_high_mv max error_mv from=15u to=25u
meas tran fall_low_mv min error_mv from=15u to=25u
meas tran rise_end_mv avg error_mv from=14u to=15u
meas tran fall_end_mv avg error_mv from=24u to=25u

* report the worse settled error of both edges
let end_mv = abs(rise_end_mv)
if abs(fall_end_mv) > end_mv
  let end_mv = abs(fall_end_mv)
end
print end_mv
.endc
.end
