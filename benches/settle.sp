* Osalume settling, 500 pF range

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* controls: active, 500 pF range
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 0
rrange rangesrc range 1k

* input steps 0.8 V to 1.3 V at 5 us and back at 15 us, 10 ns edges
vin insrc 0 pwl(0 0.8 5u 0.8 5.01u 1.3 15u 1.3 15.01u 0.8)
rin insrc inp 1k

* line, fb joined at the load
cline out 0 500p

* trim at code 128, decide and azero low
xdut vdd 0 inp out out ibias pd range vdd 0 0 0 0 0 0 0 0 0 cmp osalume

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp)
tran 5n 25u
wrdata settle.txt v(out) v(inp)
.endc
.end
