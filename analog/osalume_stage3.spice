* Osalume stage 3 with its RC load

.subckt osalume_stage3 vdd vss v2 gp gn vra r_en r_enb

* PMOS driver, four times stage 2's load (about 26 uA)
xm1 gp v2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* 1 nF range finger, switched at its source
xm2 gp v2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2 s2 r_enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Ca, 5 pF split between the output gates, bottom plates on the quiet middle nodes.
* While the floating pair conducts, the gates still see all of Ca and one Ra. While
* the output sinks hard the floating NMOS is off, and gn then keeps its own half.
xca1 gp m sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xca2 gp m sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xca3 gn mn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xca4 gn mn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Ra of each half, two active triode resistors of the replica's size in series
* (near 100 kOhm at tt), so that the halves together are one Ra; channels rest at vdd
xra m vra ra vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra2 ra vra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xran mn vra ran vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xran2 ran vra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamps on the middle nodes; Ra saturates at a few uA once its node falls more
* than its overdrive below vdd, and a large swing on a gate then leaves it low for microseconds
xcl m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcln mn mn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 nF range RC branch, split in the same way, so that Ra halves and Ca doubles with the load
xcb1 gp m2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb2 gp m2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb3 gn mn2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb4 gn mn2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrb m2 vrb rb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb2 rb vrb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn mn2 vrb rbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn2 rbn vrb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl2 m2 m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcln2 mn2 mn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate switch of the second Ra, a transmission gate because vra spans 0.7 V to 1.5 V over corners
xpass vra r_enb vrb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassn vra r_en vrb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff vrb r_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends osalume_stage3
