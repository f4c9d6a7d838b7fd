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
| ring_osc | Nine-stage ring of lvt inverters from vin. Stop and done pull stage 1 low through stacks of four regular-Vt nfets. |
| clk_gen | Cross-coupled NAND non-overlap generator with inverter delays; phi1, phi1b, phi2, phi2b. |
| cp_cc | Plate drivers and pump stages 1 to 6. |
| cp_lin | Plate drivers, pump stages 7 to 18 and the output diode, a diode-connected lvt NMOS in its own p-well on vcp. |
| det_strobe | Reference and comparator of nfet_01v8 and pfet_01v8, trip near 0.76 V, reset near 0.45 V, latch held unfired until the reference settles, 10 us strobe with an lvt pull-down, shunt clamp on vcp. |
| chugstart | Top cell: the five blocks, C_CP of 120 pF in cap_mim_m3_1, and estimated wire loads. |

In this first cut every pump stage is a cross-coupled latch stage (two NMOS
input switches in an isolated p-well on the stage input, two PMOS output
switches, each gated by the opposite branch, 5 pF per branch). The
complementary section's gate boost between a positive and a negative pump is
not in the circuit yet; two attempts and their failures are recorded in
`doc/failures.rst`.

## Results

RESULTS_TABLE

## Status

The figures that are not met, and the parts of the specification that are
not built, are listed with their reasons in `signoff/pending`, which CI
prints. Design failures and their fixes are in `doc/failures.rst`, and the
review of the plan with the result of each finding in
`doc/design_review.rst`.

## Tools and set-up

The project needs ngspice, the sky130A PDK under `$PDK_ROOT`, and the
sign-off command `signoff`, which runs the benches at the corners of the
locked specification and judges every figure. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the unit tests, `signoff run` on each configuration in
`signoff/`, and prints the pending list; `.ci/run` installs what it needs and
calls it. `make startup` runs the start-up bench at tt and draws its waveform
to `build/startup_tt.png`. `make tables` writes the device tables to
`build/tables/`. While designing, one bench runs at one corner with
`signoff sim signoff/chugstart.toml BENCH --corner tt`.
