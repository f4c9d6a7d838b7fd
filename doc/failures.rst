Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from
schematic simulations at the typical corner unless another corner is named.

Oscillator and clocks
---------------------

Ring stuck high at 100 mV
   A five-stage ring with a 2/0.35 pfet_01v8_lvt and a 0.42/0.15
   nfet_01v8_lvt never oscillated. At |Vgs| = |Vds| = 0.1 V the pfet carries
   about 5 nA/um and the nfet about 4 pA/um, so every stage sat high. The
   pfet was made long and narrow (P/N set from the device tables).

Ring stalled at slow
   At ss and 0 C the ring's pfet sources about 0.02 pA, as much as the
   default gmin of 1e-12 S sinks across each junction. ``gmin=1e-15`` is set
   for every simulation in the sign-off configuration.

No P/N ratio worked at both ends with short pfets
   With a pfet length of 2 to 8 um, pfet_01v8_lvt leakage at ff and 70 C beat
   the pull-down, while the pull-up at ss and 0 C was too weak. The ring uses
   a 20 um pfet with P/N of 1.5.

Phase 1 never fired with a five-stage ring
   The non-overlap hold-off path was longer than half the clock period. The
   ring was lengthened to 17 stages.

Phases stuck 10 % above ground at fast, 100 mV
   The phase drivers' pfet leakage beat their pull-down, so both phases sat
   high together. The drivers use 0.15 um nfets against a 20 um pfet.

NAND pulled down only halfway at fast
   The series pull-down lost its drive at 100 mV. The pull-downs were widened
   and a restoring inverter follows each NAND.

Phase 1 shrank at slow
   The clk inverter's delay skewed one phase against the other. The clk
   inverter was made much larger than its load.

A single stop NMOS stalled the ring at 0.25 V
   At 100 mV the ring's pull-up is weaker than even a minimum nfet_01v8 at a
   few hundred mV of gate drive. The stop and done pull-downs are stacks of
   four, and the stage they pull is nine units wide.

Wide stage 17 lost swing at slow
   A single 4.2/6.3 device pair fell into other model bins, and stage 1 went
   high to only 16 % of vin. Stage 17 is built of parallel unit devices.

Oscillator frequency far below plan
   The plan assumed 280 kHz at tt and 10 kHz at slow. The first ring, which
   held its swing at every corner, ran at 22.6 Hz at tt and 0.29 Hz at slow
   (osc bench, schematic). Even an lvt
   inverter loaded only by its own gate cannot pass about 11 kHz at tt, and
   the 20 um pfets needed for swing at every corner cost another factor of
   100 to 500. The spread F = f_tt / f_slow is 79, above the plan's limit
   of 60. This is not fixed; see the design review.

Slow ring starved the pump
   With the 17-stage ring at 22.6 Hz, the latch pump delivered about 6 pA
   into V_CP held at 0.6 V (tt, ideal clocks at that frequency), while the
   detector alone draws about 100 pA there. The store could never reach the
   trip. The ring was cut to nine stages of a 0.42/2 pfet against a 4/0.5
   nfet (772 Hz at tt), and then to a 0.42/1 pfet against a 6/0.15 nfet
   (1.41 kHz at tt), at the cost of the swing at slow and fast.

Seven stages left the clock generator without phases
   With seven ring stages the non-overlap hold-off path was again longer
   than half a period and phi1 never toggled. The ring keeps nine stages.
   With the later 1/1 pfets a seven-stage ring swung 68.5 % at slow and
   70.8 % at fast, and a five-stage ring found no cycles, so nine stages
   stay the fewest that clear 70 % with margin (scratch ngspice runs of the
   osc deck, schematic).

Narrow-pfet ring stopped at slow
   The nine-stage ring of 0.42/1 pfets against 6/0.15 nfets did not
   oscillate at ss and 0 C, and at fast and 100 mV the osc bench found no
   cycles. Each stage is now a 1/1 pfet against an 18/0.15 nfet, whose
   corner shift tracks the pfet's, and the last stage is one unit instead of
   three. The osc bench gives 92.2 % at 1.97 kHz (tt), 80.9 % at 30.8 Hz
   (slow) and 77.3 % at 80.6 kHz (fast, 100 mV), schematic, ``signoff sim
   signoff/chugstart.toml osc --corner CORNER --at vdd=0.1``. With 0.6 V on
   stop or 1.8 V on done the ring stays stopped at every corner at 100 and
   200 mV.

Cross-coupled phase generator too slow at fast
   The NAND generator with its hold-off loop, first on its old devices and
   then rebuilt on the ring's 1/1 pair, overlapped its phases at tt and slow
   (gap -100) and gave no phase edges at fast. A shorter loop gave gaps of
   1.5 to 11 % at tt and 1.4 to 24 % at slow, but at fast the phases skipped
   cycles. At ff and 70 C each gate took about 1.3 us against 0.7 us for a
   ring stage, so five or six gates did not fit in the 6.7 us half period,
   and 11- and 13-stage rings did not help. Wider phase inverters (80 to
   100 um of nfet a um of pfet) left the NAND outputs above 36 mV at fast,
   because a NAND's low level fights two leaking pfets. The generator now
   has no feedback between the phases: phi1 and phi1b are clk delayed
   through six inverters, and phi2 is clkb gated by clk three inverters
   late, each NAND followed by a restoring inverter. It cannot lock, but the
   phases still overlap at 10 % of vin at tt (see ``clk_gen_gap`` in the
   pending list). The figures are from scratch ngspice runs of the osc deck
   on the corner headers, schematic.

Short phase pulses died in the plate drivers
   A feed-forward AND of clk with a delayed copy for both phases passed the
   osc bench at every corner (gap 8.8, 13.9 and 10.5 %), but phi1 fell to
   about 30 % duty and the pulses never crossed the plate drivers' taper,
   so the rise bench read 43 mV at tt. Phase inverters of 40 or 50 um of
   nfet a um of pfet, which bring phi1 down to 10 % of vin at fast, cut the
   rise at tt to 126 to 166 mV. These are ``signoff sim`` runs of the osc
   and rise benches, schematic. The pump keeps phi1 at the ring's duty
   cycle, with the phase inverters at 20 to 30 um a um of pfet.

Pump ran only because phase 2 was stuck
   The averaged model's stage fixture clocks held pump stages from the
   clock generator of the time. Without the phase wires' 60 fF the
   generator ran as designed, phi1 was shortened by the non-overlap gap, the
   plate driver's first stage rose to only 79 mV, and its taper lost the
   swing until the plates moved 0.5 mV, so the stages pumped nothing. With
   the wire loads, as in the macro, phi2 stayed low for good and phi1 kept
   the ring's full duty, so the macro pumped only through that stuck state.
   The fixture now takes the clock with its wires from the macro's own
   ``chugstart_clock``, and the feed-forward generator above keeps phi1 at
   the ring's duty by construction. The levels are from scratch ngspice
   runs of the fixture and of the macro's core at tt, schematic.

Charge pump
-----------

Level-shifted complementary pump collapsed
   A first cut of the cross-coupled complementary section timed each switch
   gate from the clock through a chain of inverters between pump nodes. The
   levels were right in the first cycle (p6 0.59/0.64 V, n6 -0.60/-0.44 V,
   gate -0.53/+0.18 V) but the negative pump collapsed to positive voltages
   within three to five cycles. The shifters' crowbar and load charge flowed
   from P nodes into N nodes faster than 1 pF negative stages with weak NMOS
   switches could return it. A 20 um driver on a chain stage alone took about
   130 fC a cycle from n6. The section was replaced by latch stages for the
   first cut of the whole macro, and the complementary gate boost is open.

Gates timed from their own pump nodes never turned off
   In the same attempt, a gate driven from its own stage's nodes stayed on,
   because every node pair moves together at a plate edge. Gates were then
   timed from the clock, which led to the failure above.

Driver chain lost swing after three stages
   Driver pfets were sized from the per-um table, which was taken at
   w = 1 um. Wide nfets carry about 2.5 times more current per um than a
   1 um device, and narrow pfets fall into stronger bins, so stages 4 and 5
   switched at the wrong level and the plates never moved. The chain now
   tapers in copies (m) of one pair, 8/0.15 nfet against 0.6/1 pfet, which
   switches at vin/2.

Plate drivers barely switch at fast and 100 mV (open)
   With the ring at 80.6 kHz at fast, the rise bench reads 80 mV after 200
   cycles, and the pump bench finds the pump drawing 1.7 nA from V_CP held
   at 0.6 V. Two driver pairs were tried in both sections, in copies of one
   pair from the input stage to the last (rise bench, schematic, not kept):

   * the ring's pair, 18/0.15 nfet against 1/1 pfet: 167 mV at fast, but
     317 mV at tt against 330 mV;
   * 30/0.15 nfet against 1/1 pfet: 67 mV at fast and 172 mV at tt.

   A stronger pull-down alone does not help at fast, where the taper must
   also switch within the ring's 6 us half period, and it starves the
   pull-up at tt. The drivers keep 8/0.15 against 0.6/1 until a stacked
   pfet or the clock rail is tried.

Wide driver had no model
   nfet_01v8_lvt at w = 2048 um has no model bin ('could not find a valid
   modelname'). Wide devices are copies of an 8 um device.

Latch stages leaked back through the non-overlap gap
   With plates driven by the non-overlapping phases, both branch nodes of a
   latch stage sit low during the gap, and both output PMOS conduct from the
   stage output back into them. The two plates are now driven from phi1 and
   its complement.

Latch stages lost half their step at 22 Hz
   With single 200/0.15 nfet and 10/0.35 pfet switches, a stage gave about
   0.05 V at 22 Hz against 0.093 V at 500 Hz: the switches' off current over
   a 22 ms half period was a large share of the 0.5 pC that a stage moves.
   Stacked pairs of 8/1 nfet and 0.42/2 pfet gave 0.093 V a stage at 22 Hz
   in a four-stage run with ideal clocks. Once the ring was made faster
   (below), single 100/0.5 nfet and 8/1 pfet switches were sized for about
   700 Hz instead: 111 pA into 0.7 V and an open-circuit level near 1.5 V
   for all 18 stages with ideal clocks. They also halve the device count,
   which sets the simulation time.

Complementary gate boost, second attempt
   Shared level ladders of seven inverters, inverter m running between
   p(m-1) and n(m), gave every switch at least 0.4 V of drive when on and
   none when off, with 5 pF negative stages and a plate latch timed by the
   ladders. At tt it lifted p6 from 0.32 V to 0.54 V with V_CP held at
   0.6 V, but only with the negative rails precharged: from 0 V, or from
   the operating point, it never started, because the ladders, the plate
   latch and the NMOS switches have no drive until p and n are apart, and
   the ladders' crowbar current meanwhile loads the p nodes. Diode, clamp
   and latch-stage seeds did not start it either. A 0.1 V start-up seed is
   needed before this section can replace the latch stages.

Boost timed through the slow plate drivers ran backwards
   With the tapered plate drivers kept and only the gates timed from the
   clock, the drivers' delay was 0.84 of a period, so the plates moved
   against the gates and all p nodes settled near 0.19 V.

Complementary gate boost, third attempt (open)
   Both sections were rebuilt with boosted gates and run with the ring and
   clock generator at tt. Every stage kept its DC output and got a 1 pF
   reservoir, which the shifters need, because the boosted switches leave
   the outputs floating in the clock gaps. The six positive stages had 1/1
   pfet switches and the six negative stages 1/0.5 nfet switches, positive
   stage k and negative stage 7-k sharing gate signals that swing between
   p_k and n_(7-k). The plates were complementary, and a switch window
   opened once its plate was high and closed on the plate driver's fifth
   stage, two stage delays before the plate fell. The window came from
   ladders of inverters whose rails widen one stage at a time from p1..n1
   to p6..n6, with the two windows holding each other shut. Each linear
   stage had four shifter inverters between its output and the input of
   stage n-6, timed from the stage below. A latch-stage seed of 1 pF per
   branch sat beside every stage.

   These runs used decks of the pump blocks with the ring and clock
   generator that are not kept in the project. With V_CP held at 0.6 V
   through 1 MOhm and the stages preloaded, the pump delivered 0.64 nA in
   a 12 ms run, about three times the latch pump's 0.20 nA in the same
   fixture (20 ms run). It failed in three ways:

   - From 0 V it did not start. After 30 ms into 10 pF the stages sat at
     0.07 to 0.11 V and V_CP near 40 mV, because at cold the shifters run
     as 0.1 V logic, the windows open late and in the wrong place, and the
     mistimed boosted switches undo what the seed pumps. An enable that
     holds every boosted switch off until the negative rails are apart is
     needed.
   - The first ladder step, from 0..vin onto p1..n1, switches only while
     p1 and n1 sit about equally beyond vin and vss. Of twelve sizings of
     that step and of the driver tap, five settled with the boost dead
     (0.10 to 0.20 nA), because the step needs n1 about as far below vss
     as p1 is above vin. With bench clocks of 20 us edges the cells of this
     attempt held their rails, while with the ring's 100 to 170 us edges
     the windows closed late. Clock and shifter levels on the clock rail
     vclk, as the revised plan has them, remove this step.
   - At tt the whole macro's start-up bench and the pump bench did not
     finish within the sign-off command's 30-minute time-out. The boosted
     pump cost 10 s of CPU per simulated ms with 2 us steps, against
     0.3 s/ms for the latch pump, because every shifter edge forces small
     steps. A 5 us maximum step already cost more than a 2 us one through
     rejected steps, and the benches take about 23 us from the period.

   Latch stages of full size (5 pF, 100/0.5 nfets, 16/0.5 pfets) beside
   all eighteen stages, with the boosted gates held off until n6 is about
   0.2 V below vss, brought the cold start back (0.46 V into 10 pF after
   140 ms, against 0.42 V for the latch pump) and raised the held point to
   0.90 nA. From 0 V the boost never took over, though: p1 to p6 stayed
   below vin, so at cold the pump was the latch pump with an idle boost.
   In a copy of the project with these cells, the rise bench at tt gave
   465 mV in 4 minutes, and the start-up bench at tt, with its step held
   at 2 us, fired the strobe at 33 ms (V_CP 0.716 V) and kicked the drain
   to 5.0 V, against 195 ms for the latch pump. That start-up run took
   27 minutes of CPU, and the pump bench ran 24 minutes before it stopped
   on an error in its rewritten deck. Both are over the 10-minute limit
   for a run, so this variant is not in the macro either.

   The latch pump stays in the macro. Runs made for this attempt also
   showed that the Gear method with 5 to 10 us steps reports about three
   times the true pump current here (the trapezoidal method agreed at 1 and
   10 us), that KLU halves the run time but gave the preloaded start-up
   bench an operating point with stop high, so the ring never ran (the
   detector's latch state in a preloaded operating point is not set by the
   circuit), and that the clock generator can lock with phi1 held low when
   the ring starts from alternating node levels.

Complementary gate boost on a clock rail, fourth attempt (open)
   This attempt added the clock rail. A main ring, the clock generator,
   the level shifters and the plate drivers of the boosted stages ran from
   vclk, which was the output of positive stage 4. A seed ring from vin
   clocked latch stages of 5 pF beside all eighteen positive and all six
   negative stages on plates of their own, so the macro had a cold pump
   and a boosted pump on the same stage outputs. Positive stages 1 to 4
   had 15 pF branches. Every positive switch was a 2/1 pfet_01v8_lvt,
   every negative switch a 2/0.5 nfet_01v8_lvt. The runs used scratch decks
   of the whole macro at tt, 27 C and 100 mV, on the schematic.

   Device runs made for it, per um at 0.05 V across the device, show why
   every gate needs more than 0.3 V. The 0.15 um lvt nfet carries 0.46 nA
   at 0.3 V and 5.5 nA at 0.4 V of gate, the 0.5 um one 1.7 nA and 23 nA.
   The 0.35 um lvt pfet carries 130 nA at 0.3 V but leaks 0.33 nA at
   Vgs = 0, and the 1 um one leaks 8 pA. A 21-stage ring of 6/0.15 nfet
   against 0.42/1 pfet ran at 3.9, 28, 71 and 166 kHz from 0.2, 0.3, 0.35
   and 0.4 V.

   Four circuit findings came out of it:

   - A level shifter that couples the clock onto two nodes and clamps them
     with a cross-coupled pair needs its two clock inputs to switch
     together. The clock generator's phi2b led phi2 by about 10 us at
     0.3 V, the clamp held the node through the edge, and the NMOS switch
     gates never rose. Clamps gated by the shifter's own output latched
     and never switched. Clamps with their gate on the rail they hold
     worked from one clock input with 5 us edges: the output swung from
     0.18 V to -0.40 V on a 0.3 V clock.
   - A shifter at rest must leave every switch off. The first version
     rested with the NMOS gates high through pfet leakage and shorted the
     negative pump from the operating point. Two full-swing inverters after
     the dynamic inverter give rest levels of g high and t low.
   - At 0.27 V the clock generator's phase outputs, loaded with about
     1 pF, took 5 to 10 us an edge. With a 21-stage ring its delay was a
     quarter of a period, phi2 followed clk instead of its complement and
     phi1 stayed low. A 61-stage ring at about 8 kHz removed this.
   - With V_CP held at 0.6 V the stage outputs rise only about 0.04 V a
     stage, so the output of stage n-6 leaves a linear stage 0.2 V of gate
     drive. Stages 13 to 18 stopped and p12 rose above p18 (0.73 V against
     0.64 V). Gates swinging to vss instead of p(n-6) moved the charge
     again.

   It failed in three ways:

   - The boosted pump did not hold its clock rail. From outputs preloaded
     on the boosted line, with V_CP held at 0.6 V through 1 MOhm, it
     delivered 15.6 nA in the first 0.5 ms, but vclk fell from 0.35 V to
     0.24 V within 3 ms, the main ring slowed from 18 kHz to 2 kHz and the
     current fell to 0.53 nA. A 31-stage ring gave the same trend (0.54 nA
     and vclk 0.25 V at 2 ms). The switched load of the main ring, the
     clock generator and 40 shifters, estimated at 2.5 pF, is more than
     stage 4 supplies at this rate.
   - From 0 V into 10 pF it reached only 0.176 V in 150 ms, against
     0.42 V for the latch pump, and vclk stayed below 0.02 V. The idle
     boosted sections, shifters between every rail pair and the boosted
     switches' leakage, drew more than the 5 pF seeds deliver.
   - It cost about 4 minutes of CPU a simulated millisecond while the
     boost was switching (236 s for 1 ms, 311 s for 3 ms as the ring
     slowed). A preloaded start-up at that rate would take well over the
     10-minute limit for a run.

   The latch pump stays in the macro. A boosted section that holds its
   own clock rail needs a switched load on vclk well under 1 pF, or a tap
   with much larger stages, and an idle state that draws picoamperes, so
   that the seed can still build the stage outputs from 0 V.

Detector
--------

Trip rose with temperature
   A pfet diode over an nfet diode as the reference gave a trip of 0.75 V
   at 27 C and 0.88 to 0.97 V at 70 C. Two equal nfet diodes replaced it, and
   process and temperature now partly cancel (0.726 to 0.789 V over the
   three corners).

Strobe fall read from one time step
   ngspice crossed the strobe edge in one step, so the fall read 0.9 to
   1.4 us. The detector bench sets a breakpoint every 10 ns while the strobe
   is high, which gives 15 ns at tt, the same as with 2.5 ns pacing. The
   start-up bench does the same.

Fall quantised to 10 ns
   Control-section measures keep 7 digits, so a fall taken as the difference
   of two absolute times came in 10 ns steps. One trig/targ measure is used.

Pulse timer powered up late
   With the timer capacitor to vss and an ungated feedback nfet, the timer
   came up in its late state, no strobe ever came and 1.45 nA flowed at
   0.6 V. The capacitor now goes to vcp and the feedback is switched by fire.

No operating point at ss and 0 C
   nfet_01v8 at w = 0.42, l = 20 gives NaN at ss and 0 C with every node at
   0 V. w = 0.5 is used.

No first strobe on a fast ramp
   On a 0.1 V/us power-up the trip node followed vcp through the pfet drain
   junction, so the arm latch never armed. A 20 fF capacitor on the trip
   node and a 200 fF capacitor from vcp to the reference fix it.

Stop rose on a fast power-up
   stop followed vcp up to 0.40 V because stop_n lagged. Capacitors now tie
   stop_n to vcp and stop to vss.

Reset never came at slow
   A mirror of the reference carried femtoamperes near 0.45 V at ss and 0 C,
   so the reset comparator sat near mid-rail. Its sink is now a separate
   stack switched on by fire, which costs nothing in standby.

Reset logic too weak at low V_CP
   At ss and 0 C with V_CP at 0.35 to 0.45 V, regular pfets could not raise
   the reset node within milliseconds. lvt pfets drive it, and an nfet
   clears stop directly from it.

Mismatch samples hung near 0 V
   Four detector samples spent 3 to 16 minutes in Newton failures while
   V_CP was below about 20 mV. The detector bench starts its ramp at 50 mV
   with vntol = 10 uV.

Detector drew more than the pump delivered
   With V_CP ramped slowly at tt, the first detector drew 66 pA at 0.55 V,
   0.29 nA at 0.7 V and 0.66 nA at 0.75 V, mostly in its reference stack
   and trip comparator, while the first-cut pump delivers about 0.1 nA near
   0.7 V. The reference and comparator are now chains of long devices
   (8 and 10 segments of 0.5/20 nfet_01v8, two 0.5/20 pfet_01v8_hvt), which
   cut the draw 30 to 40 times: under 20 pA at tt and slow up to the last
   50 mV before the trip, where it averages 48 pA at tt.

No model for long devices
   nfet_01v8 has no model bin beyond l = 20 um, and at ss the model check
   stops the run ('Pclm is not positive') for nfet_01v8 and pfet_01v8 at
   w = 0.42 um and l = 20 um. Long devices are chains of l = 20 um segments
   at w = 0.5 um.

Late second trip at slow
   After the current cut the second trip came at 0.917 V at slow: the
   reference stack takes seconds to settle at ss and 0 C, so the reference
   followed its charge history through the coupling capacitor. A 650/390 fF
   capacitive divider now holds the reference near 0.45 of V_CP.

Trip inverter crowbar
   With picoampere comparator currents the trip node crosses the following
   inverter's threshold slowly, which costs about 80 pA in the last 5 mV
   before the trip at tt, and with it the whole macro stalled just below
   the trip (no strobe in the sign-off run). A 0.42/4 inverter pfet cut it
   to about 33 pA and the macro fires at tt. The long pfet is kept; the
   next entry covers what it cost at fast.

Detector armed and fired at power-up at fast
   Mismatch sample 25 at ff and 70 C gave no strobe in the detector bench.
   At V_CP = 0.44 V the long trip inverter pfet supplies about 6 pA and its
   0.42/1 nfet leaks about 2.5 pA before mismatch, so trip_n sat at 0.13 V
   and the buffered trip output read tripped. The arm latch, set from
   trip_n itself, armed at 0.47 V while that output still read tripped,
   so the fire latch set without a trip and the real crossing gave no
   strobe. The arm latch is now set from an inverted copy of the buffered
   output that the fire latch reads, and the inverter's nfet is 0.42/4.
   All 90 samples fire, within 0.692 to 0.854 V over the corners, and the
   start-up bench at tt fires at 0.701 V (schematic).
   Note that the sample draws follow signoff's compatibility mode (hsa): a
   plain ngspice run of the same deck draws other values, and there sample
   25 fired.

Strobe sagged on a slow crossing at fast
   On a 3 mV/ms crossing the detector at ff and 70 C trips at 0.651 V,
   against 0.702 V on the detector bench's 0.1 V/ms ramp. There the strobe
   predriver's two lvt pull-ups (2/0.35) leaked 0.27 to 0.38 uA, and its
   pull-down, two regular-Vt 1/0.15 nfets in series, sinks little more with
   0.6 V of gate, so drive_n rose from 45 to 240 mV during the pulse. The
   leak drew V_CP down with it (50 mV over the pulse), the lvt output nfet
   conducted, and the strobe sagged through its 90 % level long before its
   final edge. The fall read 1546 ns (detector_slow bench, schematic), and
   1485 ns with the store fed 1.2 nA that stops while stop is high
   (scratch deck, schematic). The detector bench's fast ramp trips where
   drive_n sat near 20 mV, which hid the fault.

   The pull-ups are now lvt at l = 0.7 um (1 and 4 um wide), which leak
   5 nA/um at ff and 70 C, and the pull-down is a 2/0.15 nfet_01v8 on fire
   over a 2/0.15 nfet_01v8_lvt on late_n, so drive_n stays below 3 mV while
   fired down to V_CP = 0.5 V at every corner (DC sweep, schematic). An lvt
   device on fire, which is off in standby, raised the detector's draw at
   0.6 V from 5.0 to 7.3 pA at tt, so it stays regular-Vt (detector bench,
   schematic). The longer pull-up slowed the end of the pulse at ss and
   0 C: with the trip moved to 0.606 V by a scratch change of the trip
   comparator, the first version of the fix (long pull-ups, lvt pull-downs
   on both gates, the 10 um output nfet) read 325 ns there, against 275 ns
   before. A 30 um output nfet brings the present predriver to 152 ns. Note that the strobe
   there needs about 90 us to rise to 90 % of V_CP, because the regular-Vt
   output pfets are barely on at 0.6 V at ss and 0 C. No row covers the
   rise.

   On the slow crossing the fall is now 14.0 ns at fast. With a 0.64 V rest
   the same deck read 14.3 ns with its own pacing and 14.1 ns with a 20 ns
   step limit throughout (scratch runs, schematic).

Trip follows V_CP's history (open)
   The start-up bench at tt fires at V_CP = 0.701 V from a 0.55 V preload,
   while the detector bench trips at 0.761 to 0.774 V on its ramp from
   50 mV. At DC the reference stack holds ref at 0.443 of V_CP at every
   corner, but the ramp starts with ref near 0 V at 50 mV, and the
   capacitive divider carries that offset up the ramp until the stack
   trims it. Two
   changes were tried on the detector bench and not kept: a capacitive
   divider of 2.4 and 2.46 pF, which follows V_CP at 0.45 of its ramp,
   left the nominal trips at 0.765, 0.850 and 0.700 V (tt, slow, fast),
   and a reference stack 30 times shorter raised them to 0.781, 0.852 and
   0.714 V and took the detector's draw at fast to 0.54 nA (schematic).

Clamp leakage
   No diode-stack clamp draws 20 pA or less at 1.2 V at tt and still about
   1 uA at 1.8 V at fast: every stack tried has a ratio near 1500 between
   those points, against 5e4 needed. The last one drew 1.13 uA at 1.8 V at
   fast and 0.63 nA near 1.2 V at tt with dis high, so the pump bench
   measured it instead of the pump at 1.1 V. The clamp was removed: the
   stop path bounds V_CP, and dis is allowed only up to 120 mV of input.
   The pump bench now gives 0.09 nA at 1.1 V at tt, and the detector draws
   0.47 nA at 0.6 V at fast (schematic).

Whole macro stalled below the trip at tt
   From C_CP and the pump preloaded at 0.55 V, V_CP rose to 0.698 V in
   1.03 s (about 1300 cycles of the 1.41 kHz ring) and stayed there, below
   the trip. The pump delivers only about 0.14 nA at 0.6 V, and the trip
   inverter's crowbar drew about 80 pA from V_CP in the last 5 mV before
   the trip (see the trip inverter's entry). With a 0.42/4 trip inverter
   pfet the start-up bench at tt fires at V_CP = 0.700 V after 195 ms and
   kicks the drain to 4.0 V (schematic). Since the power-up repair above
   and the clamp's removal it fires at 0.701 V after 189 ms and kicks to
   4.1 V. The pump's low current is the boost's open item.

Averaged model
--------------

Stage storage split evenly between its nodes
   The first model gave each stage node twice the branch capacitance,
   half of each neighbouring stage's two branches. It read 365 mV against
   the transistors' 422 mV after 200 cycles into 10 pF (13.4 %), with the
   old ring. In the held-stage runs the branch voltages follow the stage
   input with a share of 0.83 to 0.86, so most of a branch's charge sits on
   the input node and the last node holds far less. The share is now
   fitted from the branch voltages of one stage of each section, and the
   model read 384 mV (8.9 %). Both figures are the model's, from the rise
   bench at tt beside the schematic's rise.

Detector's latch flipped in a DC sweep
   A DC sweep of det_strobe from 0.3 to 0.6 V set stop high at some points
   and not at others, as the operating point found either latch state. The
   draw is now taken from 0.5 ms averages at the end of nine 2 ms holds
   from 0.2 to 0.6 V, with a check that stop never rose. The draw at tt is
   not one exponential: about 2 pA at 0.2 to 0.3 V, 10 to 22 pA at 0.35 to
   0.45 V where the reset threshold's inverter conducts, and 4 to 12 pA
   from 0.5 to 0.7 V (schematic, the model bench's holds at tt). The model
   fits one exponential over 0.2 to 0.6 V.

Stage fit refused a current near zero
   The fit required the stages of a section to agree within 5 % of their
   own mean. At the largest held step the mean sits near zero, and with
   plate drivers of other sizes at tt the stages differed by 0.035 pA about
   -0.64 pA, so the fit failed. The stages are now judged against the
   largest current of the section's three steps, as is the settling check.
   With that change the model is fitted at fast as well, where its V_CP
   settles at 64 mV and its rise into 10 pF is 1.7 mV against the
   transistors' 80 mV (model against schematic, rise and model benches in
   a whole sign-off run); a model run that never reached the trip had
   voided the bench with a failed measure, and the bench now prints the
   model's final V_CP instead of a start time.

Benches
-------

Saved every node after their first run
   In ngspice ``delete all`` also removes the save list, so every run that
   the period and cycle counting started after it saved every node of the
   macro. The decks now keep their list in ``savelist``, and the period
   include gives it again before each run. The start-up bench at tt and
   100 mV went from 48.8 s and 252 MB to 40.9 s and 170 MB with the same
   figures (``signoff sim signoff/chugstart.toml startup --corner tt --at
   vdd=0.1``).

Kick read past its peak
   The drain peaks within about 20 ns of the strobe's fall, and the kick
   measure opened at the strobe's fall time, which the bound of a measure
   resolves only to about 20 ns at 0.19 s. With the clamp removed the run
   read 3.52 V against a 4.08 V peak in the same waveform. The window now
   opens at the strobe's rise, while the switch still holds the drain near
   0 V, and the start-up bench at tt reads 4.08 V (schematic).

One detector sample stalled without the clamp
   Once the shunt clamp was gone, mismatch sample 18 at tt spent 17 minutes
   of CPU in steps below 1 ns at about 58 mV of V_CP, near the start of the
   detector bench's ramp; with the clamp the same deck ran in 10 s. The
   bench now gives every node 1e15 ohm to ground, about 1 fA a node at
   1 V, and the sample runs in 15 s with a trip of 0.767 V. The three
   corners' 93 runs took 72, 39 and 90 s.

Cold start crawled near 0 V
   The first run of the cold bench, from 0 V into 10 pF with the detector
   on, had used 8 minutes of CPU at tt before it was stopped. With the
   detector bench's 10 uV node tolerance and 1e15 ohm from every node to
   ground, the same start fired at 445 ms after 3 minutes 14 s of CPU
   (``signoff sim signoff/chugstart.toml cold --corner tt --at vdd=0.1``).

Cold start at fast ran past 10 minutes
   At fast and 100 mV the plate drivers barely switch and V_CP stalls near
   77 mV, while each time point costs 17 to 29 ms of CPU with the detector
   at that supply. The cold bench's 40000 points took about 13 minutes
   there in the first whole sign-off run. A limit of 25000 points with a
   twentieth of a period a step still took 12 minutes, and 25000 points at
   a thirtieth of a period stopped the start at tt short of its strobe,
   which needs about 27500. The bench now runs in chunks of 150 cycles and
   ends when V_CP rises less than 1 mV in a chunk; at slow it stops after
   one chunk (20 s of CPU) with V_CP at 0.4 mV, and at tt it fires at
   0.625 V after 27475 points and 3 minutes 21 s. At fast V_CP still rose
   more than 1 mV a chunk after 10 minutes of CPU. Runs of 2 ms showed the
   cost: 15 s without the detector, and over 3 minutes with it, with or
   without the node tolerance and the shunts, and 0.5 ms took 106 s with
   abstol at 1e-14. The row is judged at tt and slow, and the fast corner
   is on the pending list.

Rise bench lost its deck builder
   An edit of the model bench removed the function that writes the rise
   deck on a corner's header and cells. A whole sign-off run on a clean
   clone then gave pump_start and model_rise no value at any corner, and
   because both rows stand on the pending list for slow and fast, the run
   still ended open and CI passed. The function is back, and a unit test
   now builds the rise deck and checks that every include it names exists.

Gap measure voided the ring's swing at fast
   At fast and 100 mV phi1 bottoms near 14 mV, so its 10 % edge was never
   found and the failed measure voided the whole osc run, although clk
   swung 77 %. The phase-edge measures are now allowed to fail, and the gap
   is printed only when every edge was found (schematic, ``signoff sim
   signoff/chugstart.toml osc --corner fast --at vdd=0.1``).
