* loads: switch gate, ring stop device, wires
xcgate strobe 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xstopload 0 stop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwstop stop 0 20f
cwstrobe strobe 0 30f
cwvcp vcp 0 100f

ehalf half 0 vcp 0 0.5

* the strobe edge is crossed in one step unless breakpoints come often, so an
* oscillator that runs only while the strobe is high sets one every 10 ns
estep pace_in 0 strobe 0 1
apace pace_in pace_out pacer
.model pacer square(cntl_array=[0 0.2 0.3 2] freq_array=[1 1 50meg 50meg] out_low=0 out_high=1 rise_time=1n fall_time=1n)
rpace pace_out 0 1k
