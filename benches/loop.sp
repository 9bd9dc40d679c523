* Osalume loop gain

.include $ROOT/analog/osalume_bias.spice
.include $ROOT/analog/osalume_core.spice
.include $ROOT/analog/osalume.spice

* supply and bias
.include $ROOT/benches/supply.inc

* controls through 1 kOhm
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 {range_1n*vdd}
rrange rangesrc range 1k

* input at 0.9 V
vin insrc 0 0.9
rin insrc inp 1k

* loop broken at fb: closed at DC, driven in AC
lbreak out fb 1t
cbreak fb drive 1
vdrive drive 0 dc 0 ac 1

* line
cline out 0 {500p*(1+range_1n)}

* trim at code 128, decide and azero low
xdut vdd 0 inp fb out ibias pd range vdd 0 0 0 0 0 0 0 0 0 cmp osalume

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(out) v(xdut.xc.v1) v(xdut.xc.v2) v(xdut.xc.gp) v(xdut.xc.gn) v(xdut.xc.d) i(vdd)
ac dec 20 1m 1g
let g = v(out)/v(fb)
let s = v(out)/v(drive)
let g_re = real(g)
let g_im = imag(g)
let s_re = real(s)
let s_im = imag(s)
wrdata loop.txt g_re g_im s_re s_im
.endc
.end
