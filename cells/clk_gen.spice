* four-phase non-overlapping clocks from the ring clock, run from the generator input

.subckt clk_gen vin vss clk phi1 phi1b phi2 phi2b

* Every nfet here is at the minimum length of 0.15 um: it leaks least at ss 0 C and pulls hardest at ff 70 C,
* which keeps the gates' levels on the right side of the next stage's threshold at both ends.

* clock inverse
* Its delay alone skews phase 1 against phase 2, so it is sized well above its load.
Xinversen clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xinversep clkb clk vin vin sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.487 as=0.487 pd=3.94 ps=3.94

* phase 1 hold-off, high once phi2 is low
Xhold2n hold2 phi2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.5 ad=1.22 as=1.22 pd=8.98 ps=8.98
Xhold2p hold2 phi2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase 1 gate
* The series pair loses most of its drive at 100 mV, so it is three times the width of the pull-ups.
Xnand1a gate1 clk stack1 vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.5 ad=3.65 as=3.65 pd=25.78 ps=25.78
Xnand1b stack1 hold2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.5 ad=3.65 as=3.65 pd=25.78 ps=25.78
Xnand1c gate1 clk vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7
Xnand1d gate1 hold2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7

* phase 1 drivers
Xactive1n active1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.5 ad=1.22 as=1.22 pd=8.98 ps=8.98
Xactive1p active1 gate1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7
Xphase1bn phi1b active1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.5 ad=2.44 as=2.44 pd=17.38 ps=17.38
Xphase1bp phi1b active1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The output pfet is 20 um long so that phi1 falls below 10 % of the input at ff 70 C.
Xphase1n phi1 phi1b vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.5 ad=4.87 as=4.87 pd=34.18 ps=34.18
Xphase1p phi1 phi1b vin vin sky130_fd_pr__pfet_01v8_lvt w=1.12 l=2 ad=0.325 as=0.325 pd=2.82 ps=2.82

* phase 2 hold-off, high once phi1 is low
Xhold1n hold1 phi1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.5 ad=1.22 as=1.22 pd=8.98 ps=8.98
Xhold1p hold1 phi1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase 2 gate
Xnand2a gate2 clkb stack2 vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.5 ad=3.65 as=3.65 pd=25.78 ps=25.78
Xnand2b stack2 hold1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.5 ad=3.65 as=3.65 pd=25.78 ps=25.78
Xnand2c gate2 clkb vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7
Xnand2d gate2 hold1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7

* phase 2 drivers
Xactive2n active2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.5 ad=1.22 as=1.22 pd=8.98 ps=8.98
Xactive2p active2 gate2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7
Xphase2bn phi2b active2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.5 ad=2.44 as=2.44 pd=17.38 ps=17.38
Xphase2bp phi2b active2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xphase2n phi2 phi2b vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.5 ad=4.87 as=4.87 pd=34.18 ps=34.18
Xphase2p phi2 phi2b vin vin sky130_fd_pr__pfet_01v8_lvt w=1.12 l=2 ad=0.325 as=0.325 pd=2.82 ps=2.82

.ends clk_gen
