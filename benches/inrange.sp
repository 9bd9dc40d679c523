* Osalume input range

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* controls: active, 500 pF range
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 0
rrange rangesrc range 1k

* input ramps from 1.0 V down to 0.6 V over 40 us from 5 us
vin insrc 0 pwl(0 1.0 5u 1.0 45u 0.6)
rin insrc inp 1k

cline out 0 500p

* trim at code 128, decide and azero low
xdut vdd 0 inp out out ibias pd range vdd 0 0 0 0 0 0 0 0 0 cmp osalume

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp)
tran 10n 45u
wrdata inrange.txt v(out) v(inp)
.endc
.end
