chugstart start-up into the converter switch
.include ../cells/chugstart.spice
.csparam maxpoints = 3000000
* below 150 mV the store and the pump start preloaded near the trip point
.param preload = {vdd < 0.15 ? 1 : 0}
.param vstore = {0.55 * preload}

* generator behind 4 ohm, 1 uF at vin
vgen gen 0 pwl 0 0 1u {vdd}
rgen gen vin 4
cin vin 0 1u

xdut vin 0 vcp strobe 0 0 chugstart

* converter stage: coil of Q 20 at 100 kHz, switch, 2 pF on its gate
lcoil vin lx 220u
rcoil lx drain 6.9
xswitch drain strobe 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
cgate strobe 0 2p
* switch drain, diode and pad
cdrain drain 0 5p

.ic v(vcp)={vstore}

.save v(vcp) v(strobe) v(drain) v(xdut.xcore.p6)
.tran 1u 100

.control
stop after $&maxpoints
stop when v(strobe) > 0.3
run
let last = length(time) - 1
if v(strobe)[last] > 0.3
  * run on past the strobe and the kick, and long enough to see V_CP settle
  let tfire = time[last]
  let tend = 1.1 * tfire + 100e-6
  delete all
  stop after $&maxpoints
  stop when time > $&tend
  resume
  meas tran t_rise when v(strobe)=0.3 rise=1
  meas tran t_fall when v(strobe)=0.3 fall=1
  meas tran vcp_fire_v find v(vcp) at=t_rise
  let width = (t_fall - t_rise) * 1e6
  echo "width_us = $&width"
  let tkick = t_fall + 50e-6
  meas tran kick_v max v(drain) from=t_fall to=$&tkick
  meas tran vcp_max_v max v(vcp)
  meas tran vlast_max_v max v(xdut.xcore.p6)
  let tfire_ms = t_rise * 1e3
  echo "t_fire_ms = $&tfire_ms"
  wrdata startup.txt v(vcp) v(strobe) v(drain)
else
  let tlast = time[last]
  echo "startup: no strobe by $&tlast s ($&last time points)"
end
.endc
.end
