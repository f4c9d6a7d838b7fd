chugstart start-up into the converter switch
.include ../cells/chugstart.spice
.csparam vhalf = {vdd/2}
* the full start at 200 mV does not finish within a CI run yet, so its limit is lower
.csparam maxpoints = {vdd < 0.15 ? 40000 : 1500}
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
* the rest of the converter at the switch drain: its off diode, pad and bleed
* the bleed damps the coil's 5 MHz ring, which otherwise forces 10 ns steps
* after every clock edge and costs more than the whole pump
cdrain drain 0 5p
rdrain drain 0 100k

.ic v(vcp)={vstore}
* pump stage outputs on the loaded line from vin to one diode above the store
.ic v(xdut.xcore.xcc.p1)={preload*(vdd + 1*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xcc.p2)={preload*(vdd + 2*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xcc.p3)={preload*(vdd + 3*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xcc.p4)={preload*(vdd + 4*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xcc.p5)={preload*(vdd + 5*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.p6)={preload*(vdd + 6*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p7)={preload*(vdd + 7*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p8)={preload*(vdd + 8*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p9)={preload*(vdd + 9*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p10)={preload*(vdd + 10*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p11)={preload*(vdd + 11*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p12)={preload*(vdd + 12*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p13)={preload*(vdd + 13*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p14)={preload*(vdd + 14*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p15)={preload*(vdd + 15*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p16)={preload*(vdd + 16*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p17)={preload*(vdd + 17*(vstore + 0.2 - vdd)/18)}
+ v(xdut.xcore.xlin.p18)={preload*(vdd + 18*(vstore + 0.2 - vdd)/18)}

* the strobe edge and the kick are crossed in one step unless breakpoints come
* often, so an oscillator that runs only while the strobe is high sets one every 10 ns
epace pace_in 0 strobe 0 1
apace pace_in pace_out pacer
.model pacer square(cntl_array=[0 0.2 0.3 2] freq_array=[1 1 50meg 50meg] out_low=0 out_high=1 rise_time=1n fall_time=1n)
rpace pace_out 0 1k

.control
set savelist = ( v(vcp) v(strobe) v(drain) v(xdut.xcore.xlin.p18) v(xdut.xcore.clk) )
.include period.inc
setplot const
stop after $&maxpoints
stop when v(strobe) > 0.3
tran $steplimit 1000 0 $steplimit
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
  * the kick peaks within 20 ns of the strobe's fall, closer than the times a
  * measure takes as bounds resolve, so the window opens at the strobe's rise,
  * where the switch still holds the drain near 0 V
  meas tran kick_v max v(drain) from=t_rise to=$&tkick
  meas tran vcp_max_v max v(vcp)
  meas tran vlast_max_v max v(xdut.xcore.xlin.p18)
  let tfire_ms = t_rise * 1e3
  echo "t_fire_ms = $&tfire_ms"
  wrdata startup.txt v(vcp) v(strobe) v(drain)
else
  let tlast = time[last]
  let vlast = v(vcp)[last]
  echo "startup: no strobe by $&tlast s ($&last time points), V_CP at $&vlast V"
end
.endc
.end
