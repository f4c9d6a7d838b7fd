detector strobe edge on a slow crossing of the trip

* the store charges as in the detector bench to its 0.6 V rest and then rises
* at 3 mV/ms. The trip follows V_CP's slope, so this crossing trips lower than
* the detector bench's 0.1 V/ms ramp, as the macro's own slow rise does.
.param t_end = 125.2m
.csparam t_end = {t_end}
vchg chg 0 pwl(0 0.05 5.5m 0.6 8.5m 0.6 {t_end} 0.95)
rchg chg vcp 1meg
xcstore vcp 0 sky130_fd_pr__cap_mim_m3_1 w=245 l=245

xdut vcp 0 dis done stop strobe det_strobe
vdis dis 0 0
vdone done 0 0

.include strobe_loads.inc

.option vntol=10u rshunt=1e15
.save v(vcp) v(strobe) v(half)

* the run stops 300 us after the strobe rises, and prints nothing without one
.control
stop when v(strobe) > 0.3
tran 10u $&t_end
let last = length(time) - 1
if v(strobe)[last] < 0.3
  echo "no strobe by the end of the crossing"
  quit 1
end
let t_stop = time[last] + 300u
delete all
stop when time > $&t_stop
resume
meas tran t_up when v(strobe)=v(half) rise=1 td=1m
meas tran t_down when v(strobe)=v(half) fall=1 td=1m
meas tran trip_v find v(vcp) at=$&t_up
meas tran v_high max v(strobe) from=$&t_up to=$&t_down
let level90 = 0.9*v_high
let level10 = 0.1*v_high
meas tran fall trig v(strobe) val=$&level90 fall=1 td=$&t_up targ v(strobe) val=$&level10 fall=1 td=$&t_up
let fall_ns = fall*1e9
echo "fall_slow_ns = $&fall_ns"
.endc

.end
