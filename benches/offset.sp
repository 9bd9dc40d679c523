* Osalume input offset

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* controls: active, 500 pF range
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 0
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
tran 10n 20u
meas tran out_settled avg v(out) from=19u to=20u
meas tran inp_settled avg v(inp) from=19u to=20u
let vos_mv = (out_settled - inp_settled)*1e3
print vos_mv
.endc
.end
