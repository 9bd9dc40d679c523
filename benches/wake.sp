* Osalume wake-up

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* 1 nF range unless a row sets range_1n
.param range_1n=1

* controls: power-down falls at 2 us
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd pdsrc pd 1k
vrange rangesrc 0 {range_1n*vdd}
rrange rangesrc range 1k

* input at 0.9 V
vin insrc 0 0.9
rin insrc inp 1k

* line, discharged at the start
cline out 0 {500p*(1+range_1n)}
.ic v(out)=0

* trim at code 128, decide and azero low
xdut vdd 0 inp out out ibias pd range vdd 0 0 0 0 0 0 0 0 0 cmp osalume

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
tran 5n 40u
wrdata wake.txt v(out) i(vdd)
.endc
.end
