* Osalume power-down currents

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* control pins from the logic's supply, at vdd unless a row sets it
.param logic_supply = {vdd}
.param code = 128

* controls: down throughout
vpd pdsrc 0 {logic_supply}
rpd pdsrc pd 1k
vrange rangesrc 0 {range_1n*logic_supply}
rrange rangesrc range 1k

* trim code, one bit a pin
.param code_high = {logic_supply}
.include $ROOT/benches/code.inc

* input at 0.9 V
vin insrc 0 0.9
rin insrc inp 1k

* line held at 0 V, then at 1.3 V from 10 us
vline out 0 pwl(0 0 10u 0 10.1u 1.3)

* decide and azero low
xdut vdd 0 inp out out ibias pd range trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 cmp osalume

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vline)
tran 10n 20u
wrdata pd.txt i(vdd) i(vline)
.endc
.end
