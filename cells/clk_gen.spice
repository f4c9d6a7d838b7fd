
.subckt clk_gen vin vss clk phi1 phi1b phi2 phi2b

* devices follow the ring's pair, a 0.42/1 pfet against a 6/0.15 nfet, widened in proportion

* clock inverse
* Its delay alone skews phase 1 against phase 2, so it is sized well above its load.
Xinversen clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.4 as=10.4 pd=72.58 ps=72.58
Xinversep clkb clk vin vin sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* phase 1 hold-off, high once phi2 is low
Xhold2n hold2 phi2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
Xhold2p hold2 phi2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase 1 gate
* The series pair loses most of its drive at 100 mV, so it is three times the width of the pull-ups.
Xnand1a gate1 clk stack1 vss sky130_fd_pr__nfet_01v8_lvt w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.38 ps=38.38
Xnand1b stack1 hold2 vss vss sky130_fd_pr__nfet_01v8_lvt w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.38 ps=38.38
Xnand1c gate1 clk vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=1 ad=0.162 as=0.162 pd=1.7 ps=1.7
Xnand1d gate1 hold2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=1 ad=0.162 as=0.162 pd=1.7 ps=1.7

* phase 1 drivers
Xactive1n active1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
Xactive1p active1 gate1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=1 ad=0.162 as=0.162 pd=1.7 ps=1.7
Xphase1bn phi1b active1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
Xphase1bp phi1b active1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xphase1n phi1 phi1b vss vss sky130_fd_pr__nfet_01v8_lvt w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98
Xphase1p phi1 phi1b vin vin sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.325 as=0.325 pd=2.82 ps=2.82

* phase 2 hold-off, high once phi1 is low
Xhold1n hold1 phi1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
Xhold1p hold1 phi1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase 2 gate
Xnand2a gate2 clkb stack2 vss sky130_fd_pr__nfet_01v8_lvt w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.38 ps=38.38
Xnand2b stack2 hold1 vss vss sky130_fd_pr__nfet_01v8_lvt w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.38 ps=38.38
Xnand2c gate2 clkb vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=1 ad=0.162 as=0.162 pd=1.7 ps=1.7
Xnand2d gate2 hold1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=1 ad=0.162 as=0.162 pd=1.7 ps=1.7

* phase 2 drivers
Xactive2n active2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
Xactive2p active2 gate2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.56 l=1 ad=0.162 as=0.162 pd=1.7 ps=1.7
Xphase2bn phi2b active2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
Xphase2bp phi2b active2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xphase2n phi2 phi2b vss vss sky130_fd_pr__nfet_01v8_lvt w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98
Xphase2p phi2 phi2b vin vin sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.325 as=0.325 pd=2.82 ps=2.82

.ends clk_gen
