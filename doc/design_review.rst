Design review
=============

The plan was reviewed before design work, and again after a second reading
of the plan and the specification. Each finding below gives the failing
case, its severity, the fix or the reason for none, the test or run that
covers it, and its result so far. Results name the run that made them. All
figures are from schematic simulations with estimated wire loads; nothing
has been extracted yet.

Spread of the oscillator
------------------------

The spread F is the ring frequency at tt over slow at 100 mV. It was taken
from the device tables (``make tables``) and the osc bench before the pump
was sized:

.. list-table::
   :header-rows: 1

   * - Ring
     - tt, 100 mV
     - slow, 100 mV
     - fast, 100 mV
     - F
     - Run
   * - 17 stages, 0.63/20 pfet (held swing at every corner)
     - 22.6 Hz
     - 0.29 Hz
     - 938 Hz
     - 79
     - ``signoff sim signoff/chugstart.toml osc``, first ring
   * - 9 stages, 0.42/2 pfet
     - 772 Hz
     - no oscillation
     - no phases
     - not defined
     - ``signoff sim signoff/chugstart.toml osc``, second ring
   * - 9 stages, 0.42/1 pfet, 0.15 um nfets (the first cut of the whole macro)
     - 1.41 kHz
     - no oscillation
     - no phases
     - not defined
     - ``signoff sim signoff/chugstart.toml osc``, third ring
   * - 9 stages, 1/1 pfet against 18/0.15 nfet
     - 1.97 kHz
     - 30.8 Hz
     - 80.6 kHz
     - 64
     - ``signoff sim signoff/chugstart.toml osc --corner CORNER --at vdd=0.1``, current ring

F is above 60, the point past which the plan says the slow rows and the
input current at tt cannot all hold with this topology. The plan's absolute
frequencies are also out of reach: nfet_01v8_lvt carries about 4 to 10 pA/um
at |Vgs| = |Vds| = 0.1 V at tt, about a thousandth of pfet_01v8_lvt, so even
an inverter that drives only its own gate cannot pass about 11 kHz at tt.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result so far
   * - R1
     - The slow corner is 50 to 100 times slower than tt, so a pump sized
       at tt misses power and start-up time at slow.
     - blocking
     - Measure F first and size at slow. Measured F = 79 with a ring that
       swings at every corner, at 22.6 Hz at tt. That ring left the pump
       below the detector's own draw, so the first cut uses a faster ring
       that works at tt only.
     - osc at every corner, pump p_out at slow
     - open: swing met at every corner with F = 64; the pump delivers
       about 0.2 pA into 0.6 V at slow, so p_out is missed (pending)
   * - R2
     - Linear-section switches driven straight from an earlier stage never
       turn off.
     - blocking
     - The first cut uses cross-coupled latch stages, whose switches are
       gated by the opposite branch and turn off at zero gate drive. The
       plan's dynamic level shifters are not built. The pump bench prints
       no reverse charge share yet, because ngspice reports the kit's
       device current [id] as a magnitude in either direction.
     - pump vcp_open
     - open (pending)
   * - R3
     - The output diode's drop was missing from the budgets.
     - major
     - A wide lvt NMOS diode in its own p-well on vcp; the pump bench prints
       diode_mv and the current at 1.1 V.
     - pump diode_mv, i_11_na
     - 41 mV at 0.14 nA (tt); 0.09 nA at 1.1 V (tt)
   * - R4
     - Gate drive was quoted at no load.
     - major
     - Latch stages give every switch the branch swing, about 0.1 V, loaded
       or not. Sizes were set for a half period at the loaded point.
     - pump gate_drive_mv at 0.6 V
     - open: the weakest switch sees 85 mV when on (tt, pump bench); p_out
       missed
   * - R5
     - A 200 mV start from 0 V outruns the detector.
     - major
     - The startup bench runs 200 mV from 0 V at every corner and prints the
       last pump node's maximum; detector_modes ramps at 0.1 and 0.7 V/us.
     - startup vcp_max, detector_modes
     - open: no figure at 200 mV within the bench's limit (pending)
   * - R6
     - Retry by supply collapse races the pump restart.
     - major
     - Reset by a second threshold near 0.45 V; only the trip comparator
       sets the latch after a completed reset.
     - detector_modes strobes_first, strobes_second, trip2_v
     - met: one strobe per crossing, second trip 0.723 to 0.872 V
   * - R7
     - A trip set by lvt thresholds leaves the 0.6 to 0.9 V window.
     - major
     - Reference and comparator of nfet_01v8 and pfet_01v8.
     - detector trip, 30 samples at each corner
     - met: 0.693 to 0.855 V over the corners, every sample fires
   * - R8
     - dis high above 130 mV overstresses vcp.
     - minor
     - dis is allowed only up to 120 mV of input (port table).
     - none
     - documented
   * - R9
     - The 80 mV row did not test a start from 0 V.
     - minor
     - ``make start80`` for a full start at 80 mV.
     - start80
     - missed: no strobe within 400000 time points, V_CP at 0.603 V after
       10.1 s (``make start80``, schematic); at 100 mV ``make start100``
       fires at 1205 ms
   * - S1
     - No run starts from 0 V at 100 mV with the detector active, so a half-
       valid stop level could hold the ring and block a cold start.
     - major
     - Stop and done pull the ring through stacks of four regular-Vt
       nfets, which leave the ring running with 0.3 V on their gates.
       The cold bench starts the macro from 0 V at 100 mV into 10 pF with
       the detector on.
     - detector_modes stop_low_max_v; cold (own row cold_fire)
     - met at tt: the strobe fires at V_CP = 0.636 V after 446 ms, with
       stop at most 4 mV before it (cold bench, schematic); no strobe at
       slow, and not run at fast, where the detector near 0 V of V_CP is
       too slow to simulate (pending)
   * - S2
     - 100-cycle windows from 0 V or from no-load levels read stored charge
       as delivered power.
     - major
     - The pump bench preloads the loaded line at each held point and
       refuses a figure unless the output current and the output current
       plus the charge still entering the ladder agree within 5 %.
     - pump settle_lo_pct, settle_hi_pct
     - in place: at tt the points are 55 % and 32 % apart after 100 cycles,
       so the bench gives no power or open-circuit figure (pending)
   * - S3
     - The cold-start model leaves out the detector's current from V_CP,
       which rises near the trip.
     - major
     - The first detector drew 66 pA at 0.55 V, 0.29 nA at 0.7 V and
       0.66 nA at 0.75 V (tt, slow ramp), which stalled the whole macro
       below the trip. The current one draws under 20 pA at tt and slow up
       to the last 50 mV before the trip, and 48 pA there at tt (detector
       current sweep, schematic). The model is not built; this current must
       enter it as a load on V_CP.
     - model
     - not built (pending)
   * - S4
     - The macro keeps strobing after the converter has taken over.
     - major
     - Input done, from the converter's supply, stops the ring through its
       own stack and holds strobe low at any V_CP.
     - detector_modes done_strobes
     - met: no strobe with done high at any corner
   * - S5
     - The 3 us stop budget uses the slowest slew, and V_CP has no clamp.
     - major
     - detector_modes also ramps at 0.7 V/us. The shunt clamp first
       placed in det_strobe drew from the pump below 1.2 V and was removed
       (R14), so the stop path alone bounds V_CP.
     - detector_modes, startup vcp_max
     - partly: both ramps met; vcp_max has no figure (pending)
   * - S6
     - At fast a slow crossing trips near 0.65 V, where the predriver's
       pull-ups outleak its pull-down and the fall read 1.5 us.
     - major
     - Long lvt pull-ups, an lvt pull-down, 30 um output nfet.
     - detector_slow (own row strobe_fall_slow)
     - met: 14.0 to 16.2 ns

Second round
------------

The plan was revised after the first whole macro ran on transistors, and
the revision was reviewed again. Its findings and their state in the
macro as it stands:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result so far
   * - R10
     - The complementary gate boost is missing; latch-stage switches see
       only the branch swing of about 0.1 V.
     - blocking
     - Boosted sections with a latch-stage seed. A third attempt (see the
       design failures) delivered 0.64 to 0.90 nA into 0.6 V against
       0.20 nA for the latch pump in the same scratch fixture, and with
       full latch stages beside it fired the macro's strobe at 33 ms
       instead of 195 ms at tt. Its boost never took over from 0 V, and its
       start-up run took 27 minutes. A fourth, on a clock rail from stage 4,
       delivered 15.6 nA into 0.6 V from a preload but ran its rail down
       from 0.35 V to 0.24 V within 3 ms, and from 0 V reached 0.176 V in
       150 ms against 0.42 V. The latch pump stays.
     - pump gate_drive_mv at 0.6 V, rise from 0 V at every corner
     - open (pending)
   * - R11
     - Every clock and driver gate swings only to vin, so the pump starves.
     - blocking
     - The clock rail vclk. Not built.
     - pump vclk and ring frequency, p_out at every corner
     - open: ring 1.41 kHz and p_out 0.08 nW at tt (pending)
   * - R12
     - The cold ring has a narrow corner window, and coarse steps hide a
       fast ring.
     - major
     - Nine stages of a 1/1 pfet against an 18/0.15 nfet. The benches take
       their step from the period they measure (period.inc, and 60 steps a
       period in the model's block runs).
     - osc at every corner
     - met: 92.2 % at 1.97 kHz (tt), 80.9 % at 30.8 Hz (slow), 77.3 % at
       80.6 kHz (fast, 100 mV), osc bench, schematic
   * - R13
     - A fire latch powers up set in one mismatch sample.
     - major
     - The arm latch is set from the buffered trip output that the fire
       latch reads, so it cannot arm while that output reads tripped, and
       the trip inverter's nfet is long, so its leakage at ff and 70 C no
       longer holds trip_n low at power-up.
     - detector, 30 samples at each corner
     - met: every sample fires, 0.761 to 0.774 V at tt, 0.845 to 0.855 V
       at slow, 0.693 to 0.713 V at fast (detector bench, schematic)
   * - R14
     - The shunt clamp draws as much as the pump delivers near 1.1 V.
     - major
     - The clamp is removed; the stop path bounds V_CP (R5), and dis is
       allowed only up to 120 mV of input.
     - pump current at 1.1 V, startup vcp_max
     - met for the draw: the pump delivers 0.09 nA at 1.1 V at tt instead
       of drawing 0.20 nA (pump bench, schematic); vcp_max open (pending)
   * - R15
     - The 200 mV full start cannot finish within the bench's limits.
     - major
     - A faster clock, and a point limit set from the cycle count to the
       trip. Waits for R11.
     - startup at 200 mV at every corner
     - open: no strobe within 1500 points (pending)
   * - R16
     - vclk cannot be lifted or held from a 5 pF tap.
     - blocking
     - Tap at stage 4 or 5 with 12 to 15 pF per branch below it. Tried
       in the fourth boost attempt with 15 pF in stages 1 to 4 and a
       61-stage ring. The rail fell from 0.35 V to 0.24 V in 3 ms at
       V_CP = 0.6 V (scratch deck, tt), because an estimated 2.5 pF of
       shifters, clock generator and ring switch on it.
     - pump vclk at 0.6 V at every corner
     - open, waits for R11
   * - R17
     - The slow boot had no mechanism behind its budget.
     - major
     - vclk fed first from stage 1, then from the higher tap. Not built.
     - rise boot in ms and cold half-cycles, model boot
     - open, waits for R11; the model bench prints no boot, because the
       ring runs from vin
   * - R18
     - The slow budgets left out the output diode and the detector's draw.
     - major
     - A diode of 1000 um or more, R_out at most 120 MOhm at slow. The
       macro's diode is still 100/0.5 um.
     - pump diode_mv and p_out at slow, model t_cold
     - open: 41 mV at 0.14 nA at tt, nothing runs at slow (pending)
   * - R19
     - The cold domain fails at fast with 100 mV.
     - major
     - Ring centred as in R12, drivers with W_n/W_p of 30 or a stacked pfet.
       The ring is built; the drivers are not.
     - osc at fast, rise at fast from 0 V
     - open: the ring swings 77.3 % at fast and 100 mV, but the plate
       drivers barely switch and the rise bench reads 80 mV; drivers of
       18/0.15 against 1/1 gave 167 mV at fast and 317 mV at tt, and of
       30/0.15 against 1/1 gave 67 and 172 mV, neither kept (pending)
   * - R20
     - The trip depends on V_CP's history.
     - major
     - A trip set within the start time. A matched 2.4/2.46 pF divider and
       a 30 times shorter reference stack were tried and not kept (see the
       design failures).
     - startup and cold vcp_fire_v beside detector trip_v, within 30 mV
     - open: at tt 0.700 V in the start-up bench from a 0.55 V preload and
       0.636 V in the cold bench from 0 V, against 0.761 to 0.774 V on the
       detector bench
