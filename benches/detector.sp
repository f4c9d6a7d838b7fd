detector trip, strobe edge and standby current

* store charged through 1 Mohm at 0.1 V/ms, with a 3 ms rest at 0.6 V. The ramp
* starts from an operating point at 50 mV: below that nothing conducts, and some
* mismatch samples spent minutes in Newton failures at a few millivolts.
vchg chg 0 pwl(0 0.05 5.5m 0.6 8.5m 0.6 12.5m 1.0)
rchg chg vcp 1meg
xcstore vcp 0 sky130_fd_pr__cap_mim_m3_1 w=245 l=245
vsense vcp vdet 0

xdut vdet 0 dis done stop strobe det_strobe
vdis dis 0 0
vdone done 0 0

.include strobe_loads.inc

* a 10 uV node tolerance, since the default 1 uV also stalled samples near 0 V, and
* 1e15 ohm from every node to ground, about 1 fA a node: without the shunt clamp one
* sample at tt took 17 minutes of steps below 1 ns at 58 mV of V_CP
.option vntol=10u rshunt=1e15
.tran 2u 12.5m
.save v(vcp) v(strobe) v(half) i(vsense)

* standby is averaged over the last 1.5 ms of the rest, and the edge thresholds
* follow the strobe's own high level
.control
run
meas tran standby avg i(vsense) from=7m to=8.5m
let standby_na = standby*1e9
echo "standby_na = $&standby_na"
meas tran t_up when v(strobe)=v(half) rise=1 td=1m
meas tran t_down when v(strobe)=v(half) fall=1 td=1m
meas tran trip_v find v(vcp) at=$&t_up
let width_us = (t_down-t_up)*1e6
echo "width_us = $&width_us"
meas tran v_high max v(strobe) from=$&t_up to=$&t_down
let level90 = 0.9*v_high
let level10 = 0.1*v_high
meas tran fall trig v(strobe) val=$&level90 fall=1 td=$&t_up targ v(strobe) val=$&level10 fall=1 td=$&t_up
let fall_ns = fall*1e9
echo "fall_ns = $&fall_ns"
.endc

.end
