* Osalume input-referred noise

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice
.include $ROOT/benches/supply.inc

* controls: active, 500 pF range
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 0
rrange rangesrc range 1k

* input at 0.9 V; the 1 kOhm source adds 4 nV/rtHz
vin insrc 0 dc 0.9 ac 1
rin insrc inp 1k

cline out 0 500p

* trim code, 128 unless a row sets code; decide and azero low
.param code=128
.param code_high = {vdd}
.include $ROOT/benches/code.inc

xdut vdd 0 inp out out ibias pd range trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 cmp osalume

.control
set num_threads=1
noise v(out) vin lin 1 10e3 10e3
setplot noise1
let in_nv = inoise_spectrum*1e9
print in_nv

* write the spectrum from 10 Hz to 10 MHz
* The single point above leaves no integrated plot, so this sweep's spectrum is noise2.
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 10 10 10meg
setplot noise2
wrdata noise.txt inoise_spectrum
.endc
.end
