* Osalume trim DAC, closed-loop offset at every code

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

* code pins, set by the control block
vt7 trim7 0 0
vt6 trim6 0 0
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut vdd 0 inp out out ibias pd range trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 cmp osalume

.control
set num_threads=1
op
let supply = v(vdd)

* keep the sweep's state in the const plot, which every operating point can reach
setplot const
let high = op1.supply
let c = 0
let offsets = vector(256)

* print the closed-loop offset at each code
while const.c < 256
  alter vt7 dc = const.high*(floor(const.c/128) - 2*floor(const.c/256))
  alter vt6 dc = const.high*(floor(const.c/64) - 2*floor(const.c/128))
  alter vt5 dc = const.high*(floor(const.c/32) - 2*floor(const.c/64))
  alter vt4 dc = const.high*(floor(const.c/16) - 2*floor(const.c/32))
  alter vt3 dc = const.high*(floor(const.c/8) - 2*floor(const.c/16))
  alter vt2 dc = const.high*(floor(const.c/4) - 2*floor(const.c/8))
  alter vt1 dc = const.high*(floor(const.c/2) - 2*floor(const.c/4))
  alter vt0 dc = const.high*(const.c - 2*floor(const.c/2))
  op
  let sweep_code = const.c
  let sweep_mv = (v(out) - v(inp))*1e3
  print sweep_code sweep_mv
  let const.offsets[const.c] = sweep_mv
  let const.c = const.c + 1
end

* the trim bench's figures, from the same codes
setplot const
let range_low_mv = offsets[0] - offsets[128]
let range_high_mv = offsets[128] - offsets[255]
let range_mv = range_low_mv
if range_high_mv < range_mv
  let range_mv = range_high_mv
end
let steps = vector(3)
let steps[0] = offsets[63] - offsets[64]
let steps[1] = offsets[127] - offsets[128]
let steps[2] = offsets[191] - offsets[192]
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let lsb_mv = (offsets[0] - offsets[255])/255
print range_mv step_min_mv step_max_mv lsb_mv
.endc
.end
