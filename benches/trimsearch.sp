* Osalume trim search on the sign of the closed-loop offset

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

* keep the search's state in the const plot, which every operating point can reach;
* each offset found is kept, so that the rounding needs no second run of a code
setplot const
let high = @vdd[dc]
let code = 0
let bit = 128
let found = vector(256)*0
let offsets = vector(256)*0
let pair = vector(2)

* set each bit from the MSB down, and keep it while the offset stays positive,
* because a higher code lowers the offset
while const.bit >= 1
  let const.c = const.code + const.bit
  alter vt7 dc = const.high*(floor(const.c/128) - 2*floor(const.c/256))
  alter vt6 dc = const.high*(floor(const.c/64) - 2*floor(const.c/128))
  alter vt5 dc = const.high*(floor(const.c/32) - 2*floor(const.c/64))
  alter vt4 dc = const.high*(floor(const.c/16) - 2*floor(const.c/32))
  alter vt3 dc = const.high*(floor(const.c/8) - 2*floor(const.c/16))
  alter vt2 dc = const.high*(floor(const.c/4) - 2*floor(const.c/8))
  alter vt1 dc = const.high*(floor(const.c/2) - 2*floor(const.c/4))
  alter vt0 dc = const.high*(const.c - 2*floor(const.c/2))
  op
  let const.offsets[const.c] = (v(out) - v(inp))*1e3
  let const.found[const.c] = 1
  if v(out) > v(inp)
    let const.code = const.c
  end
  let const.bit = const.bit/2
end

* round: take the code and the next one, and keep the nearer to zero, as the
* sign of their sum tells; only a code that the search never tried is run
setplot const
let k = 0
while const.k < 2
  let const.c = const.code + const.k
  if const.c > 255
    let const.c = 255
  end
  if const.found[const.c] < 1
    alter vt7 dc = const.high*(floor(const.c/128) - 2*floor(const.c/256))
    alter vt6 dc = const.high*(floor(const.c/64) - 2*floor(const.c/128))
    alter vt5 dc = const.high*(floor(const.c/32) - 2*floor(const.c/64))
    alter vt4 dc = const.high*(floor(const.c/16) - 2*floor(const.c/32))
    alter vt3 dc = const.high*(floor(const.c/8) - 2*floor(const.c/16))
    alter vt2 dc = const.high*(floor(const.c/4) - 2*floor(const.c/8))
    alter vt1 dc = const.high*(floor(const.c/2) - 2*floor(const.c/4))
    alter vt0 dc = const.high*(const.c - 2*floor(const.c/2))
    op
    let const.offsets[const.c] = (v(out) - v(inp))*1e3
    let const.found[const.c] = 1
  end
  let const.pair[const.k] = const.offsets[const.c]
  let const.k = const.k + 1
end
setplot const
let final_code = code
let left_mv = pair[0]
if pair[0] + pair[1] > 0
  if code < 255
    let final_code = code + 1
    let left_mv = pair[1]
  end
end
let trimmed_mv = abs(left_mv)
print final_code left_mv trimmed_mv
.endc
.end
