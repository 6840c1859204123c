Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan,
and once more afterwards by reading the plan against the specification. This table keeps every
case that held, with its fix and the test or run that covers it. Figures are from the schematic
at the typical corner (``signoff sim signoff/servo.toml BENCH --corner tt``) unless a row says
otherwise. A case marked open is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Bias noise at the fast corner. A 1 kohm R_BL into the LNA base node, which the input
       network makes about 66 ohm, gives 0.32 nV/rtHz, over the 0.3 nV/rtHz limit.
     - high
     - 10 pF input coupling and R_BL of 2.5 kohm, R_BR scaled with it.
     - ``noise`` at every corner, codes 0 and 63 (0.140 nV/rtHz at typical).
       ``noise_rppd``: a lone rppd into 50 ohm and 10 pF against 4kTR times the node
       impedance, which also shows that the OSDI resistor makes noise.
   * - F2
     - Supply ramp at code 63. With the replica off, the series limiter follows its gate and the
       collector rises to about 1.7 V, over BVCEO.
     - high
     - The limiter is held off until a replica of the OTA input stack has headroom and VCC is
       present, then its gate rises slowly. No shunt clamp.
     - ``ramp`` at every corner (1.419 V peak at typical). ``limiter_load`` sweeps the collector
       load from 10 nA to 200 uA at -40, 27 and 125 C (1.370 V highest at typical). The runs at
       the crossings of the ranges are not made yet and are listed as pending.
   * - F3
     - Phase margin at code 63 at the slow corner. A crossover that moves with the replica g_m
       leaves 14 to 29 degrees.
     - high
     - C_f from the replica collector to its base makes the loop gain 1/(s R_BR C_f).
     - ``loop`` at every corner, printing crossover and margin at codes 0 and 63
       (1.05 and 1.13 MHz, 58.2 and 65.8 degrees at typical).
   * - F4
     - Step from 56 to 8 at the fast corner. A zero placed for code 0 leaves a slow tail above 1%
       past 5 us.
     - high
     - The F3 fix, with g_m1/C_c of at least 6.3e5 per second and C_f of 1 pF.
     - ``step`` at every corner, printing settle_max_us, vcol_peak_v and dacout_peak_v
       (2.90 us, 1.24 V and 1.69 V at typical, with the logic co-simulated).
   * - F5
     - VDD of 3.6 V across sg13_hv gate oxide rated 3.3 V, through level shifters or dump gates
       at VDD.
     - medium
     - No level shifters. Switch gates swing 0 to VDDD and the dump returns to ground.
     - ``step``, ``ramp`` and ``order`` print hv_max_v, the largest voltage across any
       pair of terminals of any sg13_hv device, and hv_gate_max_v, the largest across gate
       oxide, with the device that sets each (includes written by ``tools/hv_pairs.py``), and rows
       of the project's own hold them at 3.3 V. With the rebuilt limiter the whole-circuit run
       stays at or under 2.97 V at every corner, and the held state of C7 at or under 3.19 V.
   * - F6
     - Noise at code 63. Summing every core device counts the LNA's own base shot noise.
     - low
     - The bias devices alone are summed and named, and the total at LNA_B is printed beside
       them.
     - ``noise``: sum_check_pct compares the sum with the total less the excluded devices.
       ``tests/test_noise_sum.py`` holds the measurement to a known answer.
   * - F7
     - Code 63 at -40 C. Self-heating with the LNA's lower V_CE costs 0.32%.
     - low
     - 0.4% budgeted. Self-heating stays on in every bench.
     - ``dc`` at the slow corner, which finds no operating point yet and is listed as pending.
   * - F8
     - DAC mismatch. 60 um2 devices meet 1.5% at 3 sigma only with about 0.35 V of overdrive.
     - low
     - Overdrive of about 0.35 V on 60 um2 reference and offset devices.
     - ``dc`` with 30 mismatch samples at three corners. The slow and fast corners find no
       operating point yet and are listed as pending.
   * - R1
     - The kit draws each npn13G2 instance's area with a 10% sigma whatever Nx is, so the
       replica-to-LNA ratio alone is 31% at 3 sigma for one replica unit.
     - high
     - Separate instances in the core, so that each unit gets its own draw. Raising the
       replica count is still to be tried.
     - ``dc`` with 30 mismatch samples. The accuracy_mismatch row is listed as pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - VDD below VCC at power-up. A dump path to VCC forward-biases PMOS drains into wells tied
       to VDD, which back-powers VDD and risks latch-up.
     - high
     - The dump returns to ground, so the DAC has no path to VCC. An NMOS gated from VDD
       separates the limiter's offset resistor, which returns to VCC, from the drain of its PMOS
       feed.
     - ``order`` (then named ``ramp_order``) at code 0 prints the VCC current into the IP while VDD is below VCC
       (6.8 uA at typical). A dc sweep of VDD accounts for it as replica collector current and
       current through the limiter's clamp pair to ground.
       Before the guard it was 7.8 uA, with 4.2 uA through the offset PMOS drain at VDD = 0.
   * - S2
     - A sourcing-only VCC regulator is pumped up by the dump current before the LNA conducts,
       which keeps the servo off.
     - high
     - The dump returns to ground, so no DAC current enters VCC. The only current that the IP
       returns into VCC is the limiter's 2 uA offset bias, which would lift a 100 nF rail by
       about 20 mV in 1 ms while the LNA is off.
     - ``ramp`` prints icc_out_max_ua, the largest current that the IP returns into VCC
       (4.0 uA at typical, during the release).
   * - S3
     - The rows bind on the extracted core, but no configuration of kind analog and no bench
       with the extracted core exists. A layout error in the emitter path would go unseen.
     - high
     - Not built yet. The core layout, its configuration of kind analog, and benches that
       include the extracted core come with the drawn core.
     - Open, listed as pending.
   * - S4
     - VCC rising after VDD. With the limiter released, the OTA output is at its top and the
       LNA would draw up to nine times its maximum as VCC comes up.
     - high
     - The limiter's hold also checks VCC, and the OTA output is held low with it, so the
       servo starts softly only once VCC is present.
     - ``order`` (then named ``ramp_order``, with VCC rising from 5 us in 1 us; now held at 0
       for 20 us) at code 63 prints the peak LNA
       current and the collector peak (5.12 mA and 1.43 V at typical).

Third review: the first circuit at every corner
-----------------------------------------------

Figures are from ``signoff sim signoff/servo.toml BENCH --corner CORNER`` with the drawn core
extracted (capacitance only) and every other block as schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Whole-circuit run with the 91 kit cells at transistor level: 3.5 s of CPU a clock cycle,
       and a stop at a clock edge.
     - high
     - The logic runs in Icarus through d_cosim as the gate-level netlist that Yosys writes from
       the kit's Liberty (``make logic``). Only the drivers (``netlist/drivers.spice``) are
       transistors, and servo_ctrl is no listed cell.
     - ``step`` at tt, slow and fast: 0.33, 0.70 and 0.18 % worst error, settling 2.90, 3.40 and
       2.67 us, 296, 296 and 301 uA. Each run's folder holds the d_cosim model's link.
   * - C2
     - Simulator options chosen at one corner only.
     - high
     - Gear at a relative tolerance of 1e-4 for every bench. It ran the step bench through at
       all three corners. A relative tolerance of 1e-3 halved the CPU time at typical (3.0 against
       5.9 minutes) but moved settle_max_us from 2.90 to 3.23 us, so it was not taken.
     - ``step`` at tt, slow and fast (doc/failures.rst).
   * - C3
     - Both switches of a pair off at the gate crossing at the slow corner.
     - high
     - A rising-edge register and a falling-edge copy of each bit. The dump gate is their AND and
       the output gate their NOR, so the turning-on line moves at the rising edge and the other
       line half a cycle later, in both directions.
     - ``drivers`` from code 0 to 63 and back prints the lower line of each pair, which stays
       under 3.3, 2.6 and 4.5 % of VDDD at tt, slow and fast, and the peak of each common node
       (1.73, 1.65 and 1.82 V). ``step`` at slow. The whole-circuit ``step`` run prints the same
       lower line for the rising and the falling code, gated by the own rows
       drive_crossing_rising and drive_crossing_falling at 10 % of VDDD: 2.90, 2.41 and 3.80 %
       rising and 3.32, 2.59 and 4.45 % falling at tt, slow and fast (CI run of c98f579).
   * - C4
     - Limiter at the fast corner passes only a few uA after release.
     - high
     - The limiter was rebuilt (doc/failures.rst gives the cause found and the new scheme).
     - ``ramp`` at fast: 0.16 % error after start-up, collector peak 1.34 V. ``limiter_block``
       and ``limiter_load`` at tt, slow and fast, and the crossings (doc/crossings.rst).
   * - C5
     - No operating point at slow and fast in the dc, supply, drift, loop and noise benches.
     - high
     - The typical-corner node guesses are gone, together with the bound on the transient
       operating point. Every node has a 1 Tohm shunt to ground in those benches. Self-heating
       stays on.
     - dc, supply, drift, loop and noise at tt, slow and fast, and dc with 30 samples at each
       corner in ``signoff run``.
   * - C6
     - Clamp loop relaxation cycle at a light collector load.
     - medium
     - The collector has a 250 kohm return to VCC that loads it only while the clamp holds it
       above VCC, so the limiter never runs starved there.
     - ``limiter_load`` with fixed loads from 10 nA to 200 uA at -40, 27 and 125 C, printing the
       collector's peak-to-peak.
   * - C7
     - Hold line pulled to VDD puts 3.6 V on hold-switch gates with VCC late.
     - medium
     - HOLD is clamped by diodes rather than pulled to VDD. The OTA's output PMOS has a
       cascode, the hold closes the OTA's second stage on itself instead of grounding its output,
       and the DAC dump is tied as a diode while held, so DACOUT stays 0.56 V or more above ground.
     - ``order`` (VCC held at 0 for 20 us) and ``step`` and ``ramp`` print hv_max_v and
       hv_gate_max_v, with rows of the project's own at 3.3 V: 2.75, 2.67 and 3.19 V in ``order``
       at tt, slow and fast, and 2.97 V or less in ``ramp`` at every crossing.
   * - C8
     - An LNA emitter path other than 0.15 ohm.
     - medium
     - The core's ``emitter_ohm`` parameter sets R_ER to 25 times the user's emitter path.
     - ``make emitter-sweep`` (doc/emitter_path.rst). Its recorded figures predate the drawn
       DAC's LSB and are withdrawn.
   * - C9
     - OTA offset and avalanche at code 63 and 125 C.
     - low
     - Budget lines for both. The dc bench prints the collector's offset from VCC at code 63
       beside the code-63 error, in every mismatch sample.
     - dc with 30 samples at each corner (ota_offset_code63_mv beside error_code63_pct).
   * - C10
     - The planted fault cf_left_out caught nothing, because phase_margin already failed at slow
       and fast.
     - low
     - Follows from C5: phase_margin now holds at every corner (58.7, 62.0 and 54.2 degrees).
     - signoff's fault run of cf_left_out.

Fourth review: the built specification
--------------------------------------

The whole-circuit runs were rerun with the logic checked on its own, the clock stopped in either
state and the waveforms of the code steps read, and the plan's second revision was read against
the netlists. Figures at typical are from ``signoff sim signoff/servo.toml BENCH --corner tt`` with
the drawn core extracted and every other block as schematic. Figures at every corner are from the
clean-clone CI run named in the datasheet. D5, D6 and D8 were closed with the drawn DAC, and their
figures come from the CI run of 504f7e7, with the DAC extracted too. The figures of D1 to D4 and D7
are those of the CI run of 3fc8e21, and the datasheet lists how far the drawn DAC moved each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Whole-circuit step run. The input bridges passed X between 0.4 and 0.6 VDDD, so a clock
       edge that a time step landed inside counted as two rising edges and the logic stepped one
       to two codes a clock. Settling printed 2.87 and 3.38 us at tt and slow.
     - high
     - One threshold for every input bridge, in_low = in_high = VDDD/2.
     - ``step`` reads the code from the switch lines and prints the clocks of each 48-code ramp,
       with the own rows ramp_clocks_rising and ramp_clocks_falling (47.5 to 48.5) at every
       corner: 48.0 each way at tt, slow and fast, with 3.76, 4.07 and 3.48 us of settling.
   * - D2
     - CLK held high just after the 31 to 32 edge. The half-cycle overlap ended only at the next
       falling edge, so every changing bit sent its current to the dump and the LNA held 1.06 mA
       (-59 %).
     - high
     - One rising-edge register a bit drives D = bit and DB = not bit. Each driver line falls at
       once and rises after an RC delay of about 1 ns, so the overlap ends without a clock edge.
     - ``clock_stop`` holds CLK high for 20 us after the 31 to 32 edge and low for 20 us after
       the edge to code 44, with the own rows clock_stop_high, clock_stop_low and
       clock_stop_final at 1 % at every corner: 0.19, 0.25 and 0.30 % at tt, 0.41, 0.49 and
       0.55 % at slow, and 0.00, 0.06 and 0.13 % at fast, at codes 32, 44 and 56. The RTL bench
       checks that DB is the complement of D at every instant.
   * - D3
     - The 25 ns overlap at the 31 to 32 step pulled the LNA current 0.42 mA below its running
       peak mid-ramp.
     - medium
     - Overlap of 0.5 to 2 ns in the drivers (D7).
     - ``step`` prints the largest fall below the running peak in the rising ramps and the largest
       rise above the running low in the falling ramp, with own rows at 1 LSB at every corner:
       0.0023 and 0.0045 LSB or less at tt, slow and fast. The same measure on a scratch copy of
       the previous drive gave 5.61 and 1.11 LSB.
   * - D4
     - The LNA current overshoots by 4.0 % after 8 to 56 and undershoots by 12 % after 56 to 8,
       which the review put down to the LNA base filter being far faster than the replica's.
       The attempts below show that the type-2 loop's overshoot where the ramp stops sets it, and
       a larger C_F made it worse.
     - low
     - The datasheet states both at every corner. No binding row needs a loop change, so the
       loop stays as it is.
     - ``step`` prints overshoot_pct and undershoot_pct with stretch rows at 5 %: 4.0, 4.4 and
       3.6 % and 12.9, 13.7 and 12.4 % at tt, slow and fast. The undershoot stretch row is missed
       after three recorded attempts on C_F, C_f and the OTA's compensation (doc/failures.rst)
       and listed in ``signoff/pending``.
   * - D5
     - A drawn DAC in whole units of one geometry cannot give the 19:63 ratio of the LSB to IREF.
       Three units a reference put code 63 10 % high.
     - high
     - Fingers as units in the near ratio 3:10. The LSB is 3 fingers of 2 x 3 um and the
       reference and the offset 10 each, 209 units in an 11 x 19 common-centroid array with a
       ring of four dummies (layout/dac.py). Code 63 comes out 0.5 % low, a line of the accuracy
       budget. The reference's drain sits under a cascode as every branch's does, which took
       0.29 % off the error at slow (doc/failures.rst).
     - The DAC's own row dac_code_error at 1 % on its extraction: 0.50, 0.50 and 0.48 % at tt,
       slow and fast. dc on the extracted DAC and core: 0.77, 0.95 and 0.68 % at worst (0.32,
       0.58 and 0.15 % with the schematic DAC), CI run of 504f7e7.
   * - D6
     - The planted fault dac_bit5_half_units, once the benches simulate an extracted DAC, is no
       longer caught by a patch to the schematic alone.
     - high
     - The patch puts the drains of 48 of bit 5's 96 units on VDD in netlist/dac.spice and
       layout/dac.py alike, and its [[fault]] rebuilds the layout and its merged extraction
       (``make build/layout/dac_merged.spice``), so LVS still matches. A layout slip,
       tests/faults/dac_unit_via_left_out.patch, leaves one bit 5 unit's drain off its track.
     - signoff's fault runs in the CI run of 504f7e7: the servo's catches dac_bit5_half_units on
       the accuracy row (45.5 to 45.6 % at the three corners), and signoff/dac.toml's catches the
       layout slip by LVS.
   * - D7
     - A drive overlap of 5 ns would still pull about 84 uA at the 31 to 32 step, more than the
       75.4 uA LSB.
     - medium
     - Overlap of 0.5 to 2 ns, set by an rppd and cap_cmim of about 1.1 ns in each driver.
     - ``drivers`` prints the shortest and longest overlap of every bit both ways, with own rows
       drive_overlap_min and drive_overlap_max: 0.72 to 1.38 ns over tt, slow and fast, and
       0.72 to 1.38 ns at the six crossings (doc/crossings.rst).
   * - D8
     - Every bench with an extracted DAC, about 370 MOS against 135, while the slow dc runs
       already took 3 to 17 minutes and the step run 8 minutes.
     - medium
     - The dc bench steps make-before-break, which mended the slow dc runs before the drawing.
       Magic's extraction has one device a finger, about 250 MOS, and with it the whole circuit's
       operating point failed at typical and the step run passed 20 minutes (doc/failures.rst). The
       servo simulates Magic's extraction with each set of identical fingers in parallel as one
       device with m, 35 MOS with every wiring capacitance.
     - Timed with ``signoff sim -j 1`` on the landed design, user CPU against the same runs of
       fd719d4 on this machine: dc at slow with its 30 samples 284 s against 267 s (the dc bench
       now steps in thirds), step at typical 530 s against 588 s. The CI run named in the
       datasheet took 17.9 minutes against 18.6 minutes for 3fc8e21.

Power-down and wake
-------------------

The plan's second revision adds EN. No review round checked the hv voltages while powered down
or the wake at code 63, so the ``enable`` bench prints both at every corner. Figures are from the
clean-clone CI run of 6b1acbf (schematic OTA, limiter and drivers, extracted core and DAC, logic
co-simulated), and doc/failures.rst gives the runs that led to the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - hv pairs while powered down at VDD of 3.6 V. With no bias current the diodes of the
       mirrors drift to the rails, so each PMOS-to-NMOS hand-off holds nearly all of VDD (3.60 V
       across XNBIASFEED in the first circuit), and the logic stepping with no current in the
       DAC coupled the switch common nodes below ground (3.93 V at fast, 3.35 V at typical).
     - high
     - While EN is low the logic stands both lines of every switch pair high. A keeper of lv
       PMOS leakers feeds the NMOS diodes and a trickle out of the reference diode, followers
       from VDDD hold four slow nodes of the OTA and the limiter after VDD arrives with EN low,
       XM6P keeps the OTA's output cascode off ground, and RUN rises in about 15 ns.
     - ``enable`` prints the largest pair over both power-downs and wakes, with the own row
       hv_stress_enable at 3.3 V at every corner: 2.88, 2.67 and 3.23 V at tt,
       slow and fast. ``order``'s case with EN low, VDD ramping under a live VCC, is in
       hv_stress_order: 3.30, 2.68 and 3.24 V over its three cases. servo_ctrl_tb
       checks the lines while EN is low, and catches the planted fault
       logic_lines_move_while_down.
   * - E2
     - The wake at code 63: the servo wakes through the start-up hold at the code that the
       logic kept, which may be full scale, and the replica collector must stay under 1.5 V.
     - medium
     - EN low holds the limiter as a missing VCC does, and its gate is emptied, so every wake
       passes the hold and the limiter's slow release (E3).
     - ``enable`` wakes at code 63 and at code 0, with own rows wake_time at 15 us and
       wake_collector at 1.5 V at every corner: 11.65, 14.35 and 11.12 us to within
       1 % of code 63, with the collector at 1.317, 1.330 and 1.289 V at most.
   * - E3
     - At EN rising VCC and the OTA's headroom already stand, so a hold sensed straight from RUN
       let go 0.15 to 0.18 us after EN, before the OTA's bias had come back from the trickle. The
       OTA output overshot and the LNA current pulsed to 2.94, 5.40 and 0.80 mA at tt, slow and
       fast for 0.1 to 0.3 us (CI run of 0162ef5).
     - medium
     - The hold senses RUN through an RC of about 1.4 us, so it stands until the bias is back.
     - ``enable``'s LNA current record (CI run of 6b1acbf): the largest current after each wake is
       the code's own soft-start overshoot, 5.003, 4.904 and 5.042 mA at code 63
       and 0.295, 0.294 and 0.301 mA at code 0. The wake takes 11.65,
       14.35 and 11.12 us to within 1 % of code 63.
   * - E4
     - Claims wider than their runs: VDDD rising with VDD at 3.6 V, the wake at ss MOS, 3.6 V
       and 125 C, and emitter-path figures predating the drawn LSB.
     - low
     - Statements narrowed, stale figures withdrawn.
     - Nothing rerun.
