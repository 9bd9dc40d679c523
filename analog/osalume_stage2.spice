* Osalume stage 2 common source

.subckt osalume_stage2 vdd vss v1 v2 en

* NMOS driver in weak inversion, about 5 uA and 120 uS; v1 rests at its vgs
xm1 v2 v1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diode load, short and narrow, about 45 uS so A2 is near 2.5; its low Vov leaves
* stage 3 saturated at ff_hot
xm2 v2 v2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* power-down clamp, keeps stage 3 off
xcv2 v2 en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends osalume_stage2
