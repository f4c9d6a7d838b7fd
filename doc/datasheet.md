# chugstart datasheet

chugstart is a cold-start macro for a thermoelectric harvester on SKY130
(sky130A). From a generator of 100 to 200 mV it runs a ring oscillator,
pumps a 120 pF store (C_CP) through an 18-stage charge pump, and when V_CP
reaches the trip point it stops the ring and fires one strobe into the gate
of a downstream boost converter's switch. The strobe holds the switch on for
a set time and then falls within tens of ns (14 to 16 ns into 2 pF with V_CP
crossing the trip at 3 mV/ms, schematic), so the converter's coil kicks its
drain and the converter takes over.

This datasheet describes the first cut on transistors. It is not a release:
most rows of the specification are still missed at the slow and fast
corners, and the complementary gate boost that the design is built around
is not yet in the circuit. The table of rows gives the state of each.

## Block diagram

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

| Block | Contents |
|---|---|
| ring_osc | nine lvt inverters from vin, each a 1/1 pfet against an 18/0.15 nfet; stop and done pull stage 1 low through stacks of four regular-Vt nfets |
| clk_gen | NAND gates and inverters from vin; phi1 and phi1b follow clk at the ring's duty cycle, phi2 and phi2b are clkb gated by a delayed clk |
| cp_cc | plate drivers and pump stages 1 to 6 |
| cp_lin | plate drivers, pump stages 7 to 18 and the output diode (diode-connected lvt nfet, 100/0.5 um, in its own p-well on vcp) |
| det_strobe | reference and comparator of regular- and high-Vt devices from vcp, latch, pulse timer, strobe with an lvt predriver pull-down and output pull-down |
| C_CP | one cap_mim_m3_1 of 245 by 245 um |

Every pump stage is a cross-coupled latch stage: two nfet input switches in
an isolated p-well on the stage input, two pfet output switches, each gated
by the opposite branch, and 5 pF per branch.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | input | 0.08 to 0.2 V | generator input; supply of the ring, the clocks and the plate drivers |
| vss | input | 0 V | ground and substrate |
| vcp | output | 0 to 1.95 V | store node; supply of the detector and the strobe |
| strobe | output | 0 to V_CP | start pulse for the converter switch gate (2 pF) |
| dis | input | vss or vcp | high turns the reference off and holds stop and strobe low |
| done | input | 0 to 1.8 V | high stops the ring and holds strobe low |

## Operation

At an input step the ring starts from vin and the pump lifts V_CP. While
V_CP is below the trip point the detector holds stop low, so the ring runs.
At the trip the latch sets stop, which holds the ring's stage 1 low, and
fires the strobe. The pulse timer ends the strobe after 8.5 to 9.9 us on the
detector bench and 17.3 us in the start-up at tt (schematic), and the lvt pull-down
discharges the converter switch's gate. The latch stays set, and the ring
stays stopped, until V_CP falls below the reset threshold near 0.45 V. A later rise through the trip point fires one more strobe (retry),
so there is one strobe for each crossing.

| Mode | Condition | Behaviour |
|---|---|---|
| start | dis and done low | ring runs until the trip, then one strobe |
| retry | V_CP falls below about 0.45 V and rises again | one more strobe at the next crossing |
| done | done high | ring stopped, strobe held low, at any V_CP |
| disabled | dis high | reference off, stop and strobe held low; allowed only up to 120 mV of input, because nothing then limits V_CP |

The macro has no synthesised logic. The clock generator and the latch are
transistor circuits that run at 0.1 to 0.2 V and at V_CP, where no standard
cell works, so a logic bench, a reset test and a place-and-route flow do not
apply to it.

## Specification rows

Figures come from `signoff run signoff/chugstart.toml` on the commit that
adds this table, on the schematic with estimated wire loads, unless the
source says model. Corners: tt at 27 C, slow (ss) at 0 C, fast (ff) at 70 C,
all at 100 mV unless the row sets 200 mV. The margin is the distance to the
limit at the worst corner that has a figure.

| Row | Limit | tt | slow | fast | Margin | Source | State |
|---|---|---|---|---|---|---|---|
| ring swing after a 0 V ramp | at least 70 % | 92.2 % | 80.9 % | 77.3 % | 7.3 points (fast) | schematic, osc | met |
| open-circuit V_CP, detector disabled | at least 1.1 V | no settled figure | no settled figure | no settled figure | | schematic, pump | open |
| power into V_CP at 0.6 V | at least 2 nW | no settled figure (0.08 nW) | no settled figure (0.1 pW) | -1.03 nW | -3.03 nW (fast) | schematic, pump | open |
| input current | at most 16 uA, tt | 0.054 uA | | | 15.9 uA | schematic, pump | met |
| strobe fall, 90 to 10 %, into 2 pF, V_CP crossing the trip at 0.1 V/ms | at most 200 ns | 10.0 ns | 7.8 ns | 8.7 ns | 190 ns (tt) | schematic, detector | met |
| trip point, 30 mismatch samples, 3 sigma | 0.6 to 0.9 V | 0.761 to 0.774 V | 0.845 to 0.855 V | 0.693 to 0.713 V | 45 mV (slow, upper) | schematic, detector | met |
| highest V_CP, start from 0 V at 200 mV | at most 1.95 V | no strobe within the limit | no strobe | no strobe | | schematic, startup | open |
| kick, C_CP preloaded at 0.55 V, tt | at least 1 V | 4.16 V | | | 3.16 V | schematic, startup | met |
| kick at every corner, 100 and 200 mV | at least 1 V | 4.16 V at 100 mV, none at 200 mV | none | none | | schematic, startup | open |
| V_CP after 200 cycles into 10 pF | at least 300 mV | 330 mV | 0.5 mV | 80 mV | -299.5 mV (slow) | schematic, rise | open |
| cold start, input step to strobe, 120 pF | at most 60 ms | 1481 ms | no fit | no start (V_CP settles at 62 mV) | -1421 ms (tt) | model | open |
| model against transistors, rise into 10 pF | at most 15 % | 9.7 % | no fit | 98 % | -83 points (fast) | model and schematic, rise | open |
| start-up at 80 mV (stretch) | kick at least 1 V | no strobe (V_CP 0.55 to 0.624 V in 1.89 s) | | | | schematic, startup | missed |
| cold start within 30 ms (stretch) | at most 30 ms | 1481 ms | | | | model | missed |

The project's own rows, judged in the same run:

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| strobe fall, 90 to 10 %, into 2 pF, V_CP crossing the trip at 3 mV/ms | at most 200 ns | 16.2 ns | 15.3 ns | 14.0 ns | met |
| detector draw at V_CP = 0.6 V | 0.5 nA tt and slow, 50 nA fast | 0.005 nA | 0.001 nA | 0.48 nA | met |
| strobes for each crossing, 0.1 and 0.7 V/us power-up | exactly 1 | 1 | 1 | 1 | met |
| second trip after a fall below the reset | 0.6 to 0.9 V | 0.805 V | 0.872 V | 0.723 V | met |
| stop while V_CP rises below 0.55 V | at most 0.3 V | 5 mV | 6 mV | 9 mV | met |
| strobes with dis or done high | none | 0 | 0 | 0 | met |
| strobe level in a start from 0 V into 10 pF | 0.6 to 0.9 V | 0.636 V at 446 ms | no strobe | not run | open |

Records outside CI, on transistors at tt from 0 V into the 120 pF store
with the detector on:

| Record | Input | Strobe | V_CP at the strobe | Kick | CPU | Command |
|---|---|---|---|---|---|---|
| start100 | 100 mV | 1205 ms | 0.698 V | 4.09 V | 250 s | `make start100` |
| start80 | 80 mV | none within 400000 points (10.1 s) | 0.603 V at 10.1 s | | 988 s | `make start80` |

The model gives 1481 ms for the same start, because it charges to the
detector bench's trip of 0.761 V.

At tt the macro's own start fires well below the detector bench's trip:
0.700 V from a 0.55 V preload and 0.636 V from 0 V, against 0.761 to
0.774 V on a 0.1 V/ms ramp, because the reference follows V_CP's history.

## Curves

![Start-up at tt](startup_tt.png)

Start-up at tt and 100 mV from C_CP and the pump preloaded at 0.55 V: V_CP
rises to the trip at 0.700 V after 212 ms, the strobe holds the converter
switch on for 17.3 us, and the drain kicks to 4.2 V as the strobe falls
(schematic, startup bench, `make startup`).

![Ring frequency against supply](ring_frequency.png)

Ring frequency against its supply at each corner (schematic, osc bench at
80 to 200 mV, `make plots`). At slow and 80 mV the ring does not start
within the bench's search. From tt to slow the frequency falls 64 times at
100 mV.

![Pump load points](pump_load.png)

Current into V_CP held at 0.6 and 1.1 V through 1 MOhm, detector disabled
(schematic, pump bench of the sign-off run). At fast and 100 mV the plate
drivers barely switch and the pump draws current from the store.

![Trip under mismatch](trip_mismatch.png)

Trip point of the 30 fixed-seed mismatch samples at each corner (schematic,
detector bench, one `signoff sim` a corner); the dashed lines are the limits.

The complementary section is not drawn yet, so there is no layout plot.

## Changes from the published 180 nm design

The design adapts the cold-start path of S. Bose, T. Anand and M. L.
Johnston, "Fully-Integrated 57 mV Cold Start of a Thermoelectric Energy
Harvester using a Cross-Coupled Complementary Charge Pump", Section II. That
design started from 57 mV in 135 ms in a 0.18 um process.

| Item | Published design | chugstart | Reason |
|---|---|---|---|
| Input | 57 mV | 100 to 200 mV | sky130's lvt nfet carries a few pA/um at 0.1 V of gate drive at tt and a tenth of a pA at ss and 0 C, so 57 mV leaves no margin for a ring at the slow corner |
| Devices | medium-Vt switches, thick-oxide buffers, triple well | nfet_01v8_lvt and pfet_01v8_lvt in the ring, clocks and pump, nfet_01v8 and pfet_01v8 in the detector, cap_mim_m3_1 capacitors, deep n-well for the isolated p-wells | the kit's lowest-threshold devices, and MIM capacitors whose plates both float |
| Ring | 21 stacked-inverter stages | 9 plain inverters, 1/1 pfet against 18/0.15 nfet | a plain inverter at 100 mV holds 70 % swing at every corner once its short nfet tracks the pfet's corner shift, and fewer stages keep the frequency up |
| Complementary section | 6 positive and 6 negative stages, cross-coupled through level shifters | 6 latch stages; the negative pump and the shifters are not in the circuit | four attempts at the boost failed (see the design failures) |
| Linear section | 14 stages of 20 pF, gates boosted from stage n-7 | 12 stages of 5 pF per branch, latch-gated | the gate boost from earlier stages waits for the complementary section |
| Output | diode-connected NMOS | diode-connected lvt nfet in its own p-well on vcp | as published |
| Clock rail | none, clocks from the input | planned vclk from a low pump stage; not built | at 100 mV the lvt nfet needs about 0.3 V of gate drive to switch the plates within a period at slow |
| Strobe | thyristor latch, thick-oxide buffers, regular-Vt output inverter | latch of regular-Vt devices from vcp, lvt predriver pull-down and output pull-down | the kit's 1.8 V devices run directly from V_CP |
