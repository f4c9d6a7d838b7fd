chugstart rise of V_CP over the first 200 oscillator cycles into 10 pF
.include ../cells/chugstart.spice
.csparam vhalf = {vdd/2}
.csparam ncycles = 200
.csparam maxpoints = 20000

* the pump blocks without the detector, on a 10 pF store
.subckt rise_fixture vin vss vcp
xcore vin vss vss vss vcp chugstart_core
xstore vcp vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
.ends

* generator behind 4 ohm, 1 uF at vin, step from 0 V
vgen gen 0 pwl 0 0 1u {vdd}
rgen gen vin 4
cin vin 0 1u

xdut vin 0 vcp rise_fixture

.control
set savelist = ( v(vcp) v(xdut.xcore.clk) )
.include period.inc
.include cycles.inc
if capped = 0
  let t_end = -1
  meas tran t_end when v(xdut.xcore.clk)=$&vhalf rise=$&ncycles
  meas tran v_end find v(vcp) at=$&t_end
  let rise_mv = v_end * 1000
  echo "rise_mv = $&rise_mv"
  let points = length(time)
  echo "time_points = $&points"
end
.endc
.end
