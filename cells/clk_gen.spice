.subckt clk_gen vin vss clk phi1 phi1b phi2 phi2b

* devices follow the ring's pair, a 1/1 pfet against 20 um of 0.15 um nfet, in copies
* Phase 1 is clk delayed by six inverters, so phi1 and phi1b keep the ring's duty cycle for the pump.
* Phase 2 is clkb gated by clk three inverters late, through the same three-inverter tail as phase 1,
* which centres it in phi1's low time; at 10 % of vin the edges still overlap at tt. There is no feedback
* between the phases, because a cross-coupled loop of NANDs and inverters is longer than half a period
* of the ring at ff 70 C.

* clock inverse and delay
xinversen clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ clkb loads two gates
xinversep clkb clk vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ same pair as the ring
xdelay1n delay1 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one ring unit a stage
xdelay1p delay1 clk vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdelay2p delay2 delay1 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdelay3p delay3 delay2 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 gate
* series nfets twice the inverter width, for the same pull-down through the stack
xnand2a gate2 clkb stack2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ twice the inverter, for the stack
xnand2b stack2 delay3 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ twice the inverter, for the stack
xnand2c gate2 clkb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2d gate2 delay3 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 drivers
xactive1n active1 delay3 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ drives the phi1b stage
xactive1p active1 delay3 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xphase1bn phi1b active1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 $ phi1b: two plate drivers and wire
xphase1bp phi1b active1 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xphase1n phi1 phi1b vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ phi1: two plate drivers and wire
xphase1p phi1 phi1b vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* phase 2 drivers
* The NAND's low level at ff is close to the next trip point, so an inverter restores it first.
xactive2n active2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ restores the NAND's low level
xactive2p active2 gate2 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xphase2bn phi2b active2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 $ matches phi1b's load
xphase2bp phi2b active2 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xphase2n phi2 phi2b vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ matches phi1's load
xphase2p phi2 phi2b vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

.ends clk_gen
