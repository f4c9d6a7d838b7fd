.subckt chugstart vin vss vcp strobe dis done
xcore vin vss stop done vcp chugstart_core
xdet vcp vss dis done stop strobe det_strobe

* store, 120 pF, about 245 um square
xcstore vcp vss sky130_fd_pr__cap_mim_m3_1 w=245 l=245

* estimated wire loads
cwvcp vcp vss 100f
cwstop stop vss 20f
cwstrobe strobe vss 30f
.ends

.subckt chugstart_core vin vss stop done vcp

* oscillator and clocks
xclock vin vss stop done clk phi1 phi1b phi2 phi2b chugstart_clock

* charge pump
xcc vin vss phi1 phi1b phi2 phi2b p6 cp_cc
xlin vin vss phi1 phi1b phi2 phi2b p6 vcp cp_lin

* estimated wire loads
* stage 6 output crosses into cp_lin
cwp6 p6 vss 30f
cwvcp vcp vss 50f
.ends

.subckt chugstart_clock vin vss stop done clk phi1 phi1b phi2 phi2b
xosc vin vss stop done clk ring_osc
xclk vin vss clk phi1 phi1b phi2 phi2b clk_gen

* estimated wire loads
* clk and phases run the length of both pump blocks, about 600 um of met2 each
cwclk clk vss 20f
cwphi1 phi1 vss 60f
cwphi1b phi1b vss 60f
cwphi2 phi2 vss 60f
cwphi2b phi2b vss 60f
.ends
