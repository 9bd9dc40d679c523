* Osalume whole buffer from power-down

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* controls: power-down falls at 2 us
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k
vrange rangesrc 0 {range_1n*vdd}
rrange rangesrc range 1k

* input 0.9 V for 30 us after wake, then 0.8 V, 1.3 V and 0.9 V for 10 us each
vin insrc 0 pwl(0 0.9 32u 0.9 32.01u 0.8 42u 0.8 42.01u 1.3 52u 1.3 52.01u 0.9)
rin insrc inp 1k

* line from 0 V
cline out 0 {500p*(1+range_1n)}
.ic v(out)=0

* trim at code 128, decide and azero low
xdut vdd 0 inp out out ibias pd range vdd 0 0 0 0 0 0 0 0 0 cmp osalume

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp)
tran 10n 62u
wrdata buffer.txt v(out) v(inp)
.endc
.end
