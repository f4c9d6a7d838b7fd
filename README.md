# chugstart

chugstart is a thermoelectric cold-start macro on SKY130. From a 100 mV
generator it runs a ring oscillator, pumps a 120 pF store (C_CP) to a trip
point, and then fires one strobe with a sharp falling edge into the gate of a
downstream boost converter's switch, so that the converter's coil kicks its
drain and the converter takes over.

The design adapts the cold-start path of S. Bose, T. Anand and M. L. Johnston,
"Fully-Integrated 57 mV Cold Start of a Thermoelectric Energy Harvester using
a Cross-Coupled Complementary Charge Pump", Section II. It differs from that
180 nm design in its input (100 to 200 mV instead of 57 mV), its devices
(sky130 lvt and regular-Vt transistors, MIM capacitors), its stage counts and
its use of deep n-well for the isolated p-wells of the pump's NMOS. This is a
first cut on transistors; see "Status" before using any figure.

```
            +----------+   clk   +---------+  phi1 phi1b      +-------+   p6   +--------+
 vin ---+-->| ring_osc |-------->| clk_gen |----------------->| cp_cc |------->| cp_lin |--+--> vcp
        |   +----------+         +---------+        |         +-------+        +--------+  |
        |     ^ stop ^ done                         +----------------------------^         |
        |     |      |                                                                C_CP 120 pF
        |   +------------+                                                                 |
        |   | det_strobe |<----------------------------------------------------------------+
        |   +------------+--> strobe (to the converter switch gate, 2 pF)
       dis, done
```

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| vin | input | 0.08 to 0.2 V | generator input and supply of the oscillator, clocks and pump drivers |
| vss | input | 0 V | ground and substrate |
| vcp | output | 0 to 1.95 V | store node, supply of the detector and strobe |
| strobe | output | 0 to V_CP | start pulse for the converter switch gate |
| dis | input | vss or vcp | high turns the detector's reference off and holds stop and strobe low; allowed only up to 120 mV of input, because nothing then limits V_CP |
| done | input | 0 to 1.8 V | driven from the converter's supply; high stops the ring and holds strobe low at any V_CP, so no strobe follows a successful start |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`.

| Block | Function |
|---|---|
| ring_osc | Nine-stage ring of lvt inverters from vin, each a 1/1 pfet against an 18/0.15 nfet. Stop and done pull stage 1 low through stacks of four regular-Vt nfets. |
| clk_gen | NAND gates and inverters without feedback between the phases: phi1 and phi1b are clk delayed by six inverters, phi2 and phi2b are clkb gated by clk three inverters late. |
| cp_cc | Plate drivers and pump stages 1 to 6. |
| cp_lin | Plate drivers, pump stages 7 to 18 and the output diode, a diode-connected lvt NMOS in its own p-well on vcp. |
| det_strobe | Reference and comparator of nfet_01v8 and pfet_01v8, trip near 0.76 V, reset near 0.45 V, latch held unfired until the reference settles, 10 us strobe with an lvt predriver pull-down and output pull-down; no shunt clamp on vcp, whose rise the stop path ends. |
| chugstart | Top cell: the five blocks, C_CP of 120 pF in cap_mim_m3_1, and estimated wire loads. |

In this first cut every pump stage is a cross-coupled latch stage (two NMOS
input switches in an isolated p-well on the stage input, two PMOS output
switches, each gated by the opposite branch, 5 pF per branch). The
complementary section's gate boost between a positive and a negative pump is
not in the circuit yet. Four attempts and their failures are recorded in
`doc/failures.rst`. The third delivered 0.64 nA into 0.6 V against 0.20 nA
for the latch pump (schematic, tt, scratch decks). With full latch stages
beside it, it fired the macro's strobe at 33 ms instead of 195 ms at tt,
but its boost never took over from a cold start, and its start-up run took
27 minutes, over the 10-minute limit for a run. The fourth ran the boosted
section from a clock rail on stage 4. It delivered 15.6 nA into 0.6 V from
a preload, but its clock rail ran down within 3 ms, and from 0 V its idle
boosted sections held the stage outputs down.

## Results

All figures are from schematic simulations with estimated wire loads, made
by `signoff run signoff/chugstart.toml` on the commit that adds this table
(tt: 100 mV, 27 C; slow: ss, 100 mV, 0 C; fast: ff, 70 C, 100 mV unless a
row sets 200 mV). Nothing is extracted yet. The cold-start rows come from
the averaged model, fitted at the same corner. `doc/datasheet.md` gives the
same rows with their margins and plots.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| ring swing after a 0 V ramp | at least 70 % | 92.2 % at 1.97 kHz | 80.9 % at 30.8 Hz | 77.3 % at 80.6 kHz | met |
| open-circuit V_CP, detector disabled | at least 1.1 V | no settled figure (0.09 nA at 1.1 V) | no settled figure (0.2 pA at 0.6 V) | no settled figure (the pump draws 1.0 nA at 1.1 V) | open |
| power into V_CP held at 0.6 V | at least 2 nW | no settled figure (0.08 nW) | no settled figure (0.1 pW) | -1.03 nW (the pump draws 1.7 nA) | open |
| input current while pumping | at most 16 uA | 0.054 uA | | | met |
| strobe fall into 2 pF, V_CP crossing the trip at 3 mV/ms (own row) | at most 200 ns | 16.2 ns | 15.3 ns | 14.0 ns | met |
| strobe fall into 2 pF, V_CP crossing the trip at 0.1 V/ms | at most 200 ns | 10.0 ns | 7.8 ns | 8.7 ns | met |
| trip under mismatch, 30 samples (3 sigma) | 0.6 to 0.9 V | 0.761 to 0.774 V | 0.845 to 0.855 V | 0.693 to 0.713 V | met |
| highest V_CP from 0 V at 200 mV | at most 1.95 V | no strobe within the limit | no strobe | no strobe | open |
| switch drain kick, C_CP preloaded at 0.55 V, tt | at least 1 V | 4.16 V (strobe at V_CP = 0.700 V, 212 ms) | | | met |
| switch drain kick, every corner | at least 1 V | 4.16 V at 100 mV, none at 200 mV | no strobe | no strobe | open |
| V_CP after 200 cycles into 10 pF | at least 300 mV | 330 mV | 0.5 mV | 80 mV | open |
| cold start, model | at most 60 ms | 1481 ms | no fit | no start (V_CP settles at 62 mV) | open |
| model against transistors, rise into 10 pF | at most 15 % | 9.7 % (298 against 330 mV) | no fit | 98 % (1.7 against 80 mV) | open |
| detector draw at V_CP = 0.6 V (own row) | 0.5 nA tt and slow, 50 nA fast | 0.005 nA | 0.001 nA | 0.48 nA | met |
| detector modes: one strobe per crossing, second trip, no early fire, stop low, none with dis or done (own rows) | see the configuration | second trip 0.805 V, stop at most 5 mV | second trip 0.872 V, stop at most 6 mV | second trip 0.723 V, stop at most 9 mV | met |
| strobe in a start from 0 V into 10 pF (own row) | 0.6 to 0.9 V | 0.636 V at 446 ms | no strobe (V_CP 0.4 mV after 150 cycles) | not run | open |

The full start from 0 V at 100 mV and tt into the 120 pF store, run on
transistors by `make start100` outside CI, fired at 1205 ms at V_CP =
0.698 V and kicked the drain to 4.09 V (250 s of CPU). The model gives
1481 ms, because it charges to the detector bench's trip of 0.761 V while
the macro fires at 0.700 V.

The same start at 80 mV (`make start80`) gave no strobe within its 400000
time points: V_CP reached 0.603 V after 10.1 s (988 s of CPU).

The stretch rows, which gate nothing: at 80 mV and tt no strobe came within
the start-up bench's 40000 time points (V_CP rose from its 0.55 V preload to
0.624 V in 1.89 s), and the model's cold start at tt is 1481 ms against
30 ms.

![Start-up at tt](doc/startup_tt.png)

The start-up at tt and 100 mV from C_CP and the pump preloaded at 0.55 V:
V_CP rises to the trip, the strobe holds the converter switch on for 17.3 us,
and the drain kicks to 4.2 V as the strobe falls 212 ms after the start
(schematic, startup bench).
The plot is generated: `make startup` draws it with `tools/plot_startup.py`
into `build/`, from where it was copied.

## Averaged model

`model/chugstart.va` is a continuous-time Verilog-A model, compiled by
OpenVAF, of the ring, the two pump sections, the output diode and the
detector's draw. Each stage is a switched-capacitor branch,
I = 2 f C_t (V_in + s vin - V_out), with its storage split between its two
nodes, and the ring's frequency is an exponential of its supply.
`tools/model_bench.py` fits every parameter at the corner it runs:

| Parameter | Block run |
|---|---|
| ring frequency and its slope | the held-stage runs at vin and at 1.2 vin |
| C_t and s of each section | every stage held at three steps, clocked by the macro's own clock and plate drivers |
| storage share | branch voltages of one stage of each section in the same runs |
| branch capacitance | a ramp on each of the stage's MIM capacitors |
| input charge a cycle | the clock and plate drivers' supply in the held runs |
| output diode | a DC sweep of the diode device with its body on a 0.6 V store |
| detector draw and trip | nine 2 ms holds from 0.2 to 0.6 V, and a 0.1 V/ms ramp |

The `model` bench runs the model from an input step into the 120 pF store
with the detector's draw to the trip and prints `t_start_ms`. The ring runs
from vin, so there is no clock-rail boot and the whole time is charge. The
`rise` bench runs the transistors and the model into 10 pF for 200 cycles and
prints both and `error_pct`. A fit that fails leaves its figure unprinted,
so the row fails.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy
of the project, and its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| lin_switch_width | the linear stage's output switches entered as 0.8 um instead of 8 um | pump_start: the rise at tt falls from 330 to 235 mV (schematic) and the model's from 298 to 213 mV (rise bench on a patched copy); not yet counted, because the row also fails at slow and fast without the fault |
| trip_pullup_vt | the trip comparator's pull-up stack entered as pfet_01v8 instead of pfet_01v8_hvt | trip: at tt the detector fires at 0.593 V, below the 0.6 V limit, and at fast the detector bench finds no strobe (schematic, detector bench on a patched copy) |

## Status

The figures that are not met, and the parts of the specification that are
not built, are listed with their reasons in `signoff/pending`, which CI
prints. Design failures and their fixes are in `doc/failures.rst`, and the
review of the plan with the result of each finding in
`doc/design_review.rst`.

## Tools and set-up

The project needs ngspice, OpenVAF for the averaged model, the sky130A PDK
under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at the corners of the
locked specification and judges every figure. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

```
python3 -m venv build/venv
. build/venv/bin/activate
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the unit tests, `signoff run` on each configuration in
`signoff/`, and prints the pending list; `.ci/run` installs what it needs and
calls it. `make startup` runs the start-up bench at tt and draws its waveform
to `build/startup_tt.png`. `make plots` runs the ring at five supplies at
each corner and draws the datasheet's curves into `build/plots/` from those
runs and the last whole sign-off run. `make start100` and `make start80` run
the full start from 0 V into the 120 pF store at tt on transistors, next to
the model's figure, and write `build/start100/record.txt` or
`build/start80/record.txt`; they took 4 and 16 minutes of CPU and are not
part of CI.
`make tables` writes the device tables to `build/tables/`. While designing, one bench runs at one corner with
`signoff sim signoff/chugstart.toml BENCH --corner tt`.
