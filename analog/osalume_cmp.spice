* Osalume calibration comparator

.subckt osalume_cmp vdd vss sense azero decide en cmp

* couple the output in
* 1 pF, so that the zero switch's charge moves in1 by at most 0.2 mV (ff_cold), under a
* seventh of the drift that a bracketing code gives in a window. The top plate is on
* sense, so that out sees nothing but the series capacitor.
xcin sense in1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* amplify, stage 1
* 2 um long for a gain near 75 at ff_hot and 93 at ss_cold, with 0.8 to 5.8 uA while
* zeroed. The lvt PMOS, twice the NMOS width, keeps the trip point near half the supply
* at 1.62 V, where a standard PMOS would hardly conduct.
xn1 out1 in1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 out1 in1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero stage 1
* smallest NMOS for the least charge. Drain on out1, so that the gate's drop in the layout
* lies beside out1's, not beside the floating in1's. The PMOS is 0.3 um long, because at 0.15 um it
* leaks 3.7 nA at ff_hot with the whole supply across it while idle.
xsn1 out1 zero in1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 out1 zero_b in1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplify, stage 2
* 100 fF, so that the switch's charge on in2, divided by stage 1's gain, stays under
* 0.1 mV at in1, top plate on the floating side, devices as stage 1
xc2 in2 out1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xn2 out2 in2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out2 in2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 out2 zero in2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 out2 zero_b in2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplify, stage 3
* as stage 2
xc3 in3 out2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xn3 out3 in3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 out3 in3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 out3 zero in3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 out3 zero_b in3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp the inputs when idle
* 1 um long, so that off they leak at most 3 pA (ff_hot), under 10 uV on in1 in a window
xk1 in1 idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2 in2 idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3 in3 idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the zero switches
* smallest NMOS, PMOS 0.3 um long for the same leakage as the switches. The one on
* the azero pin is 0.5 um long, so that a pin 0.36 V under vdd leaves it off (0.3 nA
* at ff, 85 C against 5.4 nA at 0.3 um)
xa1 zero_b en a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 a1 azero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3 zero_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4 zero_b azero vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5 zero zero_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6 zero zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the clamps off after zeroing
* The clamps must stay off from the fall of azero until decide rises, so hold_b rises
* slowly: a pull-up 10 um long charges about 540 fF of PMOS gate, and the clamps
* return 205 ns (ff_cold) to 505 ns (ss_hot) after azero falls unless decide has risen.
* A 20 um pull-up fails the ss models' parameter check at this width.
xh1 hold_b zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2 hold_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3 vdd hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* open the window
* sizes as the switch drive, xw4 on the decide pin 0.5 um long as xa4
xw1 window_b en w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2 w1 decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3 window_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4 window_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* raise idle outside hold and window
* sizes as the switch drive
xi1 idle_b hold_b i1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2 i1 window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3 idle_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4 idle_b window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5 idle idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6 idle idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate the output low outside a window
* smallest NMOS, the series PMOS pair twice as wide so that cmp rises as fast as it falls
xo1 cmp out3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2 cmp window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo3 cmp out3 o1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo4 o1 window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends osalume_cmp
