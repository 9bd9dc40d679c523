* Osalume calibration switches

.subckt osalume_calsw vdd vss fb inp fbg decide

* fb to the input device's gate, on outside a decision; lvt and 10 um wide each, so
* that the pair stays under 2 kOhm at ss_cold, 1.62 V, with the gate near 0.9 V
xfn fbg decideb fb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfp fbg decide fb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inp to the same gate during a decision; its twin, so that both see one impedance
xin fbg decide inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xip fbg decideb inp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* decide inverter
* 0.5 um long, so that a decide pin 0.36 V under vdd leaves it off
xdp decideb decide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn decideb decide vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends osalume_calsw
