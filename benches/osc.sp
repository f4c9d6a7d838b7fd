chugstart osc bench, ring_osc and clk_gen from a ramped 4 ohm source

.include ../cells/ring_osc.spice
.include ../cells/clk_gen.spice

.param vdd=0.1
.param tramp=1m
.param stop_level=0
.param done_level=0

* The default gmin of 1e-12 S across each junction sinks as much as a ring pfet sources at ss 0 C and 100 mV,
* and stalls the ring there, so it is set well below the devices' own leakage.
.option gmin=1e-15

* generator behind 4 ohm, 1 uF at the macro input
vsource source 0 pwl(0 0 {tramp} {vdd})
rsource source vin 4
cinput vin 0 1u
vsense vin vdut 0
vloads vin vdrive 0
vlevel level 0 {vdd}

* detector and converter inputs, low unless a run sets their levels
vstop stop 0 {stop_level}
vdone done 0 {done_level}

xring vdut 0 stop done clk ring_osc
xclock vdut 0 clk phi1 phi1b phi2 phi2b clk_gen

* pump clock-driver inputs, two per phase, and 10 fF of wire
xload1n load1a phi1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1p load1a phi1 vdrive vdrive sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2n load1b phi1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2p load1b phi1 vdrive vdrive sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire1 phi1 0 10f
xload3n load2a phi1b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3p load2a phi1b vdrive vdrive sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload4n load2b phi1b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4p load2b phi1b vdrive vdrive sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire2 phi1b 0 10f
xload5n load3a phi2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5p load3a phi2 vdrive vdrive sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload6n load3b phi2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6p load3b phi2 vdrive vdrive sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire3 phi2 0 10f
xload7n load4a phi2b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7p load4a phi2b vdrive vdrive sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload8n load4b phi2b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload8p load4b phi2b vdrive vdrive sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire4 phi2b 0 10f

.control
set num_threads=1
save v(level) v(clk) v(phi1) v(phi2) v(load1a) i(vsense) i(vloads)

* cycle window: rising clk edges 4 to 10
let first = 4
let last = 10
let cycles = last - first

* The period runs from 0.1 ms to several seconds over the corners, so the run grows eightfold until
* the window fits, and the input ramp stays a twentieth of the run.
let stop_time = 2m
let searching = 1
while searching
  let ramp_time = stop_time / 20
  alterparam tramp = $&ramp_time
  reset
  let max_step = stop_time / 5000
  tran $&max_step $&stop_time
  let clk_high = v(clk) gt mean(v(level)) / 2
  let samples = length(clk_high)
  let clk_rising = (clk_high[1, samples - 1] - clk_high[0, samples - 2]) gt 0.5
  let edges = mean(clk_rising) * (samples - 1)
  if edges > last
    let searching = 0
  else
    if stop_time > 100
      let searching = 0
    else
      let stop_time = stop_time * 8
    end
  end
end

let supply = mean(v(level))
let midpoint = supply / 2
let threshold = supply / 10

* frequency and swing
meas tran clk_start when v(clk)=$&midpoint rise=$&first
meas tran clk_end when v(clk)=$&midpoint rise=$&last
let period = (clk_end - clk_start) / cycles
let f_khz = 1e-3 / period
meas tran clk_max max v(clk) from=$&clk_start to=$&clk_end
meas tran clk_min min v(clk) from=$&clk_start to=$&clk_end
let swing_pct = 100 * (clk_max - clk_min) / supply

* input current of ring_osc and clk_gen, and of the driver inputs they feed
meas tran charge integ i(vsense) from=$&clk_start to=$&clk_end
meas tran load_charge integ i(vloads) from=$&clk_start to=$&clk_end
let i_vin_ua = 1e6 * charge / (clk_end - clk_start)
let i_load_ua = 1e6 * load_charge / (clk_end - clk_start)

* non-overlap at 10 % of the input, one full cycle of both phases
* A phase that never crosses 10 % leaves its edges at -1, and the gap goes unprinted
* rather than voiding the ring's own figures.
let phi1_fall = -1
let phi2_rise = -1
let phi2_fall = -1
let phi1_rise = -1
let phi1_next = -1
meas tran phi1_fall when v(phi1)=$&threshold fall=1 td=$&clk_start
meas tran phi2_rise when v(phi2)=$&threshold rise=1 td=$&phi1_fall
meas tran phi2_fall when v(phi2)=$&threshold fall=1 td=$&phi2_rise
meas tran phi1_rise when v(phi1)=$&threshold rise=1 td=$&phi2_fall
meas tran phi1_next when v(phi1)=$&threshold fall=1 td=$&phi1_rise
let gap12 = phi2_rise - phi1_fall
let gap21 = phi1_rise - phi2_fall
let gap = gap12
if gap21 < gap12
  let gap = gap21
end
let gap_pct = 100 * gap / period

* Overlapping phases pair edges from different cycles, so the sequence no longer spans one period.
let sequence = (phi1_next - phi1_fall) / period
if abs(sequence - 1) > 0.05
  echo "phase edges span $&sequence periods, so the phases overlap"
  let gap_pct = -100
end

* swing of one pump clock-driver input stage
meas tran load_max max v(load1a) from=$&clk_start to=$&clk_end
meas tran load_min min v(load1a) from=$&clk_start to=$&clk_end
let load_swing_pct = 100 * (load_max - load_min) / supply

print f_khz swing_pct i_vin_ua i_load_ua load_swing_pct stop_time
if phi1_fall > 0 and phi2_rise > 0 and phi2_fall > 0 and phi1_rise > 0 and phi1_next > 0
  print gap_pct
else
  echo "no phase edges at 10 % of the input, so no gap"
end
.endc

.end
