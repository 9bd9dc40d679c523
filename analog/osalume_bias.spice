* Osalume bias

.subckt osalume_bias vdd vss ibias pd nb nc pb pc vra en pdbuf

* power-down buffers; standard-threshold PMOS, because an lvt one this short leaks
* 0.4 uA at ff, 85 C while pd holds it off
* pd may come from a 1.62 V logic supply while vdd is 1.98 V, so xi1 is 0.5 um long:
* at 0.15 um it passes 3.5 uA at ff, 85 C with its gate 0.36 V under vdd, at 0.5 um 0.1 nA
xi1 en pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 en pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3 pdbuf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4 pdbuf en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input diode, five nb units; the 10 uA keeps flowing here in power-down
xm0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nb line, cut from the diode and grounded in power-down
xs0 ibias en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0 nb pdbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb, a PMOS unit diode fed by an nb unit (2 uA); no cascode here, because nc
* comes from pb and a cascode would give the chain a zero-current state
xm1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nc, an NMOS diode of a quarter unit's aspect; stage 1's mirror keeps about 0.13 V
xm4 nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pc, a PMOS diode of a quarter unit's aspect
xm6 pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 pc nc n7 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 n7 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ra gate replica, referred to vdd like Ra's channel
xm9 vra vra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 vra nc n10 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 n10 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps to the off rails
xc1 pb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 pc en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 vra en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 nc pdbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads of the bias bus
cw1 nb vss 20f
cw2 nc vss 20f
cw3 pb vss 20f
cw4 pc vss 20f
cw5 vra vss 10f

.ends osalume_bias
