Servo-bias IP for an npn13G2 LNA
================================

The IP sets and holds the collector current of the npn13G2 input transistor of a sub-6 GHz
receiver LNA in IHP SG13G2. A 6-bit code selects the current in equal steps:

.. code-block:: text

   I_LNA(code) = 0.25 mA + code x 75.40 uA      (0.25 mA at code 0, 5.00 mA at code 63)

A binary PMOS current DAC feeds a replica npn13G2 scaled 1:25 to the LNA array. A two-stage
Miller OTA holds the replica collector at the 1.2 V collector rail by driving both bases, so
the LNA current follows the DAC over supply, temperature and process. The accuracy is relative
to the 10 uA reference that you supply.

Block diagram
-------------

.. code-block:: text

   IREF 10 uA -> dac (PMOS) -> limiter -> VCOL (replica collector) ---+--> ota (+)   VCC -> ota (-)
                   ^ switch gates                C_COL to GND         |
   CODE -> servo_ctrl -> drivers                 C_f to replica base -+
                                                 replica, emitter through R_ER
   ota output --+-- R_F --+-- R_BL -------------> LNA_B (25 units) <-- 10 pF <-- RF source
                |         C_F
                +-- R_BR = 25 (R_F + R_BL) -----> replica base

servo_ctrl samples CODE on the rising clock edge and moves the DAC code one step a clock toward
it, with one register a bit driving both gate lines of that bit's switch pair. Each driver line
falls at once and rises about 1 ns later, so the switch that turns on conducts before the other
turns off, and the DAC output is never left without a path. The overlap ends by itself, so a
clock that stops in either state leaves the DAC at a code. The limiter keeps the DAC current away from the replica until the OTA has
headroom and VCC is present, then releases it slowly enough for the loop to follow. EN low
powers the IP and the LNA down (Power-down and wake, below).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - DAC, OTA and limiter rail
   * - VCC
     - supply
     - 1.2 V
     - LNA collector rail and the servo's reference
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - Logic rail and the swing of the DAC switch gates
   * - GND
     - ground
     - 0 V
     - Ground and substrate
   * - IREF
     - input
     - 0.24 V at slow, 0.41 V at tt, 0.60 V at fast, a V_GS under VDDD
     - 10 uA reference current, sunk to ground. The IP opens the path while EN is low
   * - CLK
     - input
     - VDDD
     - 20 MHz clock
   * - RST_N
     - input
     - VDDD
     - Asynchronous reset, active low, sets the DAC code to 0
   * - CODE0 to CODE5
     - input
     - VDDD
     - Target code, sampled on the rising clock edge
   * - EN
     - input
     - VDDD
     - High: the servo runs. Low: the IP and the LNA are powered down, and the logic keeps its
       code and goes on stepping toward CODE
   * - LNA_B
     - RF
     - about 0.6 to 1.1 V
     - LNA array base, AC-coupled RF input
   * - LNA_C
     - RF
     - VCC through the collector load
     - LNA array collector
   * - LNA_E
     - RF
     - GND through the emitter load
     - LNA array emitter

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 2.7 to 3.6 V
   * - VCC
     - 1.2 V
   * - VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - IREF
     - 10 uA, temperature-flat
   * - CLK
     - 20 MHz
   * - LNA emitter path
     - 0.15 ohm as drawn, 0.125 to 1 ohm by the core's emitter_ohm setting
   * - LNA collector path
     - 6 ohm of the test load (4 nH, Q of 10 at 2.4 GHz)

The signed-off corners are tt (3.3 V, 27 C), slow (ss MOS, 2.7 V, -40 C, wcs passives and HBT,
VDDD 1.08 V) and fast (ff MOS, 3.6 V, 125 C, bcs passives and HBT, VDDD 1.32 V).

Performance
-----------

The table holds every row of the specification at each corner. Transistor-level figures come
from the extracted netlists of the drawn core and the drawn DAC (capacitance only, the DAC's
parallel fingers merged) with every other block from its schematic, and the logic co-simulated in
the whole-circuit run. model_agreement compares the
Python model with a transistor-level run at the same corner. Every bench loads the IP with the
test load: the core's 25 LNA units as a common-emitter stage with L_E of 0.1 nH and 0.15 ohm, L_C
of 4 nH and 6 ohm, and 10 pF to a 50 ohm source and to a 50 ohm load.

The values come from a CI run of 6b1acbf (``.ci/run`` on a clean clone with an empty HOME, which
runs ``make check`` and then ``signoff run`` on each configuration), and
``tools/datasheet_table.py`` (``make datasheet-table``) writes the table from its spec/values.csv.
signoff calls every transistor-level row "schematic" because the OTA, limiter and drivers come
from their schematics, and the table names the extracted core and DAC beside them.

.. include:: datasheet_table.rst

The row accuracy_mismatch is unmet and out of reach with the kit's npn13G2 mismatch model, which
draws each instance's area with a 10 % sigma whatever its size. The whole circuit gives 20.9, 20.5
and 21.4 % at mean plus 3 sigma at tt, slow and fast, with 22.7, 22.2 and 23.3 % in the worst
sample and a smallest step of 0.83 LSB (30 fixed-seed samples a corner, every one with a value, in
the CI run of 504f7e7, extracted core and DAC, worst sample and step read from the samples' run
logs). The same seeds gave 30.1, 29.5 and 31.0 % in the CI run of 3fc8e21 with the schematic DAC,
and 24.6, 24.2 and 25.2 % in the CI run of 0162ef5 after the power-down devices were added
(worst sample and step not read from that run's logs; the table above is from 6b1acbf).
The circuit's devices changed, and with them every sample's draws, and 30 samples estimate sigma
only to about 13 %, so the model's record below is the steadier figure. The replica-to-LNA ratio
alone spreads by 34.0 % at mean plus 3 sigma with one replica unit, and by 13.5 % with four
replica units and 100 LNA units, the best figure of three recorded attempts (schematic core,
typical, 30 samples; doc/attempts/ holds each attempt with the command that ran it). Meeting 6 % would need 26 replica
units and 650 LNA units. The model's record over 200 samples at each corner gives 26.5 % at tt,
26.1 % at slow and 27.2 % at fast for the worst code, at mean plus 3 sigma, and no sample that
loses monotonicity (``make model-records``, model). The design stays with one replica unit, which
keeps the LNA at its intended current density. If your application needs the specified accuracy
with mismatch, trim the LNA current once at test with the code.

Beyond the specification's rows, signoff/servo.toml holds the project's own rows, from the same
CI run. ``tools/datasheet_table.py`` writes this table too. Rows marked stretch gate nothing.

.. include:: datasheet_own_table.rst

The transistor-level rows come from the schematic of the OTA, limiter and drivers with the
extracted core and DAC where the bench includes them. limiter_block and limiter_load hold the
limiter alone with a DAC copy, drivers holds the drivers into the extracted DAC's switch gates, and
noise_rppd is a lone resistor.

Current and error
-----------------

.. image:: current_error.png

LNA current and its error against the code at the three corners (``dc`` bench, extracted core and
DAC, CI run of 504f7e7). The error stays within 0.96 % of the code at every corner without mismatch.
The largest terms are the drawn LSB of 0.3 IREF against the code law's 19/63, which takes 0.5 %
off code 63 at every corner, the R_ER temperature coefficient (rsil against the flat test load),
and the avalanche difference between replica and LNA (the model's split in ``model/``).

Step response
-------------

.. image:: step.png

LNA current for the code step from 8 to 56 and back at typical, with the logic co-simulated
(``step`` bench, extracted core and DAC, CI run of 504f7e7). The logic steps the code one LSB a
clock, so the full-scale step of 63 codes takes 3.15 us of ramp, and the 48-code step 2.4 us (48
clocks each way at every corner). The current stays within 1 % of its final value from the times
below after the code changes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Settling after 8 to 56
     - 3.36 us
     - 3.57 us
     - 3.18 us
   * - Settling after 56 to 8
     - 3.76 us
     - 4.07 us
     - 3.48 us
   * - Overshoot after 8 to 56, % of the final current
     - 4.1 %
     - 4.5 %
     - 3.7 %
   * - Undershoot after 56 to 8, % of the final current
     - 12.9 %
     - 13.8 %
     - 12.4 %

The servo is a type-2 loop, so it follows the code ramp without a steady error but overshoots
where the ramp stops. The LNA current, an exponential of the base voltage, turns that into a larger
relative error at code 8 than at code 56. The undershoot misses the 5 % of its stretch row. A faster
loop lowers it (9.0 % with C_f of 0.6 pF at typical), but the replica's own Miller loop caps the
crossover below what 5 % needs (doc/failures.rst).

During a ramp the current never falls more than 0.003 LSB below its running peak while the code
rises, nor rises more than 0.005 LSB above its running low while it falls, at any corner.

Switch drive
------------

One register a bit drives both gate lines of that bit's switch pair. Each line's driver is a NOR of
its input and an RC-delayed copy of it, so a line falls at once and rises about 1 ns later. The
switch that turns on conducts before the other turns off, whichever way the bit changes, and both
conduct only for that overlap (0.90 to 0.94 ns at tt, 1.26 to 1.38 ns at slow and 0.71 to 0.76 ns
at fast, ``drivers`` bench, extracted DAC). The overlap ends by itself, so you may stop CLK in
either state. With CLK held high for 20 us just after the 31 to 32 edge of an 8 to 56 ramp, and low
for 20 us after the edge to code 44, the current holds within 0.75 and 0.84 % of codes 32 and 44 at
every corner, and the ramp ends within 0.92 % of code 56 once the clock runs again
(``clock_stop``). These figures are the static error at those codes, and the drawn LSB sets most
of it.

Loop gain
---------

.. image:: loop.png

Servo loop gain and phase at codes 0 and 63 at typical (``loop`` bench, extracted core and DAC,
double injection at the OTA output, CI run of 504f7e7). The crossover sits near 1 MHz at every code
and corner, with a phase margin of 54 degrees or more.

Bias noise
----------

.. image:: noise.png

Noise of the bias network at the LNA base from 100 MHz to 6 GHz at codes 0 and 63 (model record,
``make model-records``). R_BL's thermal noise dominates over the whole band. The OTA's share, which
C_F filters, is a third of the total at 100 MHz and under 4 % of it at 600 MHz. At 600 MHz and
typical the model gives 0.1399 nV/rtHz at code 0, as does the ``noise`` bench (``.noise``,
extracted core and DAC). ngspice has no periodic noise analysis, so the clocked logic's noise is
not part of either figure.

LNA emitter and collector paths
-------------------------------

.. image:: emitter.png

The servo copies the replica's base voltage to the LNA array, so the LNA current is right only
while the replica's emitter resistor R_ER is 25 times the resistance of your LNA's emitter path.
The figure shows the current error against the emitter-path resistance with R_ER left at its
0.15 ohm setting (``emitter_sweep`` bench, schematic, typical, from the ``make datasheet`` run
committed in b90a25c). That run predates the drawn DAC, whose LSB of 0.3 IREF takes a further
0.5 % off code 63, so the figure shows how the error grows with the emitter path and not the
present design's values. Set the core's ``emitter_ohm`` parameter to your emitter path (0.125 to
1 ohm) and redraw R_ER to the length that ``netlist/core.spice`` computes. The sweep's figures
with R_ER matched also predate the drawn LSB and are withdrawn, and ``make emitter-sweep`` gives
them for the design as it stands (doc/emitter_path.rst).

The replica collector is held at VCC, while the LNA collector sits below VCC by its collector-path
drop, 16 mV at code 32 and 30 mV at code 63 with the test load's 6 ohm. Through avalanche and
self-heating, that difference in V_CE moves the LNA current at code 32 by -0.15 % at typical,
-0.12 % at slow and -0.27 % at fast (the model's split). A larger collector path adds to that
error in proportion.

Layout of the core
------------------

.. image:: core_layout.png

The drawn core (``layout/core.py``, drawn by ``make layout`` and pictured by ``make layout-png``)
places the replica and the 25 LNA units of the kit's npn13G2 cell in a 7 x 5 common-centroid array
with 9 dummies, with the R_F, R_BL and R_BR segments interleaved beside it. signoff/core.toml
checks it with zero DRC errors, an LVS match and a capacitance-only extraction, and every
transistor-level figure in this datasheet simulates that extracted netlist.

Layout of the DAC
-----------------

.. image:: dac_layout.png

The drawn DAC (``layout/dac.py``) places the 209 unit fingers of the reference, the offset branch
and the six bits in an 11 x 19 common-centroid array with a ring of four dummies, a cascode for
every branch and for the reference, the switch pairs and the cascode bias below it, in 112.5 x
140.1 um. Each unit is a 2 x 3 um finger. The LSB has 3 units and the reference and the offset 10
each, so the drawn LSB is 0.3 IREF where the code law asks for 19/63, and code 63 comes out 0.5 %
low at every corner. That 0.5 % is part of every accuracy figure in this datasheet. The exact ratio
would need 1323 fingers. The reference's drain sits under its own cascode, so that it has the drain
voltage of the sources it sets, and a clamp holds IREF while the cascode bias comes up.
signoff/dac.toml checks the block with zero DRC errors, an LVS match, a capacitance-only extraction
(2537 fF of wiring) and its own row, dac_code_error, the DAC alone against IREF (1 + 19 code / 63)
at ten codes with its output at 1.25 V: 0.50, 0.50 and 0.48 % at tt, slow and fast against 1 %
(Magic's extraction, CI run of 504f7e7). The servo's benches simulate the same extraction with each
set of identical fingers in parallel written as one device with m, because the whole circuit's
operating point failed with one device a finger (``layout/README.md``, ``doc/failures.rst``).

Figures moved by the drawn DAC
------------------------------

Against the CI run of 3fc8e21, which simulated the schematic DAC, the CI run of 504f7e7 moved
the rows below. Bias noise, settling, hv_stress_order, ramp_clocks, ramp_glitch_falling,
model_agreement and the limiter, logic and rppd rows moved by no more than their last printed
digit.

.. list-table::
   :header-rows: 1

   * - Row
     - 3fc8e21 (tt, slow, fast)
     - 504f7e7 (tt, slow, fast)
     - Cause
   * - accuracy, %
     - 0.32, 0.58, 0.15
     - 0.77, 0.95, 0.68
     - The drawn LSB of 0.3 IREF, 0.5 % low at code 63, less the 0.15 to 0.29 % that the
       reference's cascode gave back (doc/failures.rst)
   * - function and startup, %
     - 0.33, 0.56, 0.15 and 0.33, 0.58, 0.16
     - 0.77, 0.93, 0.68 and 0.78, 0.95, 0.69
     - The same static error at the codes that the step and ramp benches read
   * - clock_stop_high, low and final, %
     - 0.19, 0.41, 0.00 to 0.30, 0.55, 0.13
     - 0.61, 0.75, 0.50 to 0.75, 0.92, 0.65
     - The same static error at codes 32, 44 and 56
   * - line, %
     - 0.022, 0.023, 0.020
     - 0.010, 0.010, 0.014
     - The reference's drain now follows the sources' as VDD moves
   * - drift, %
     - 0.75, 0.59, 0.90
     - 0.65, 0.48, 0.82
     - The same over temperature
   * - accuracy_mismatch, % at mean plus 3 sigma
     - 30.1, 29.5, 31.0
     - 20.9, 20.5, 21.4
     - Other draws for the same seeds (see above)
   * - monotonic, smallest step in LSB
     - 0.79
     - 0.83
     - Other draws for the same seeds
   * - supply_current at tt, uA
     - 298.1
     - 294.6
     - The DAC's full scale is 0.5 % lower, about 1 uA; the rest was not traced
   * - phase_margin, degrees
     - 58.9, 62.1, 54.6
     - 58.8, 62.0, 54.5
     - The extracted DAC in place of the schematic; the loop is unchanged
   * - step_overshoot and step_undershoot, %
     - 4.0, 4.4, 3.6 and 12.9, 13.7, 12.4
     - 4.1, 4.5, 3.7 and 12.9, 13.8, 12.4
     - The same
   * - drive_overlap_min and drive_overlap_max, ns
     - 0.92, 1.29, 0.72 and 0.94, 1.38, 0.77
     - 0.90, 1.26, 0.71 and 0.94, 1.38, 0.76
     - The switch gates' extracted load in the drivers bench
   * - drive_crossing_rising and drive_crossing_falling, % of VDDD
     - 0.55, 0.47, 0.74 and 0.82, 0.66, 1.14
     - 0.53, 0.44, 0.69 and 0.87, 0.71, 1.21
     - The same, in the whole-circuit step run
   * - ramp_glitch_rising, LSB
     - 0.0023, 0.0022, 0.0010
     - 0.0020, 0.0019, 0.0010
     - The extracted DAC in place of the schematic
   * - hv_stress_step and hv_stress_ramp at slow, V
     - 2.53 and 2.43
     - 2.56 and 2.46
     - The same; the largest pairs are the limiter's hold cascode (step) and bit 5's output
       switch (ramp)
   * - ramp_collector at slow, V
     - 1.311
     - 1.313
     - The same

Start-up
--------

Bring VDDD up before VDD ramps. VDD and VCC may then come up in either order (``ramp`` and
``order`` benches, which hold VDDD at its level from the start). Hold RST_N low until VDDD and CLK
run, then release it.
While RST_N is low the DAC sits at code 0.

1. While VDD is too low for the OTA's input stage, or VCC is below about 1 V, the limiter holds
   the DAC current off, the DAC current returns to ground, and the OTA output waits at 0.56 to
   0.79 V.
2. Once both are present, the hold ends and the limiter's gate rises slowly, so the DAC current
   reaches the replica at a pace the loop can follow. At the slow corner the current at code 0 is
   within 1 % of its value about 8 us after VDD arrives (``step``).
3. The loop then follows each code change by one LSB a clock.

When VCC arrives late, the hold lasts as long as VCC is missing. With VDDD up before VDD ramps,
no terminal pair of any high-voltage device passes 3.3 V at each corner's own VDD, which is 3.3 V
at tt, 2.7 V at slow and 3.6 V at fast (``order`` bench, CI run of 6b1acbf: 3.30, 2.68 and 3.24 V
over its three cases, at tt and fast in the case with EN low, where at tt a powered-down node sits
within 5 mV of VDD). After VCC arrives the current at code 63 is within 0.95 % of its value at
every corner 22 us later, and the replica collector peaks at 1.31 V or less.

Do not let VDDD rise together with VDD. With VDDD rising over the same microsecond as a VDD ramp
to 3.6 V, VCC late and code 63, an hv pair passes 3.3 V for a few hundred nanoseconds, which fails
the project's own 3.3 V row. Until RUN and the reference current arrive, the limiter's NMOS diodes
sit at ground and its PMOS feed (XNBIASFEED) holds the whole of VDD. That sequence was run
outside the benches, and no bench runs it. VDDD arriving after VDD was not simulated.

During a 10 us VDD ramp at code 63 the replica collector peaks at 1.30 to 1.31 V, below its
1.5 V limit (``ramp``).

With EN low from the start, VDD ramping in 10 us under a live VCC at code 63 (``order`` bench),
the IP stays powered down and draws 5 nA, 1 nA and 8.53 uA from VDD at tt, slow and fast 8 to
10 us after the ramp (CI run of 6b1acbf). At EN rising it wakes at code 63, with the replica
collector at 1.341, 1.361 and 1.289 V at most. That case takes its reference from a kit NMOS mirror,
which passes less than 10 uA at the low IREF pin voltage of tt and slow (below), so its current
comes out 3.14, 6.56 and 0.63 % under the code's nominal value against 10 uA; the ``enable`` bench
measures the same wake against the current that its mirror passes.

Power-down and wake
-------------------

.. image:: enable.png

LNA current and EN at typical, code 0 running, EN low from 20 to 40 us while the code moves to
63, and low again from 60 to 80 us while it moves back to 0 (``enable`` bench, logic
co-simulated, extracted core and DAC, CI run of 6b1acbf).

EN low powers the IP and the LNA down. The drivers block turns EN into two lines at VDDD
levels: OFF pulls the LNA base feed to ground and empties the limiter's gate, and RUN holds the
limiter as a missing VCC does and opens the IREF path, so the reference diode and every mirror
on VBP stop. The logic keeps its code and goes on stepping toward CODE; while EN is low it stands
both lines of every switch pair high, so both switches conduct and no line moves. RST_N still
sets code 0. EN high wakes the servo through the start-up hold and the limiter's slow release, at
the code last asked for.

With no bias current and VDD at 3.6 V, the diodes of the mirrors would drift to the rails and
their hand-offs would hold nearly all of VDD. A keeper holds them in: lv PMOS held off leak into
the NMOS diodes, and through a small mirror out of the reference diode, a current that grows with
temperature and process as the hv devices' own leakage does, and followers from VDDD hold the
OTA's tail nodes and two of the limiter's nodes off ground until that trickle has charged them. The
keeper draws most of the VDD current at the fast corner; at typical its leakers pass 33 pA/um
against 12 nA/um at fast. No hv device
pair sees more than 3.3 V in either state, and doc/failures.rst gives the attempts that led here.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - VDD current, powered down, IREF path open
     - 0.30 uA
     - 0.21 uA
     - 8.55 uA
     - 1 uA (tt), 10 uA (fast)
   * - LNA current, powered down
     - 1.0 nA
     - 1.0 nA
     - 3.2 nA
     - 1 uA
   * - VDDD current, powered down: drivers and keeper, not the logic
     - 1.4 nA
     - 0.2 nA
     - 487.2 nA
     -
   * - VCC current, powered down: LNA and the limiter's references
     - 13.2 nA
     - 9.6 nA
     - 346.8 nA
     -
   * - EN falling to the LNA current under 1 % of its code, worst of codes 0 and 63
     - 15 ns
     - 23 ns
     - 15 ns
     - 2 us
   * - EN rising to within 1 % of code 63
     - 11.65 us
     - 14.35 us
     - 11.12 us
     - 15 us
   * - EN rising to within 1 % of code 0
     - 7.14 us
     - 11.17 us
     - 4.85 us
     - 15 us
   * - Replica collector peak while waking
     - 1.317 V
     - 1.330 V
     - 1.289 V
     - 1.5 V
   * - Largest voltage across an hv device pair, over the run
     - 2.88 V
     - 2.67 V
     - 3.23 V
     - 3.3 V
   * - Error at code 63 after the wake, against the reference passed
     - 0.69 %
     - 0.84 %
     - 0.59 %
     - 6 %
   * - IREF pin voltage, running
     - 0.41 V
     - 0.24 V
     - 0.60 V
     -

The wake limit of 15 us holds at the three signed-off corners. It does not hold at every
combination of the ranges: at ss MOS with wcs passives and HBT, VDD of 3.6 V and 125 C, a run
outside the benches, with the code moved from 0 to 63 while EN was low, took longer than 15 us
from EN rising to within 1 % of code 63. The slow part is the limiter's gate release after the
hold ends. The ``enable`` bench was not run at the crossings of the ranges.

The largest pair at the fast corner is XBIASP's drain to source, in the DAC's own bias, while
powered down.

At wake the hold senses RUN through an RC of about 1.4 us, so it stands until the bias is back
from the trickle, and the largest LNA current after each wake is the code's own soft-start
overshoot: 5.003, 4.904 and 5.042 mA at code 63 and 0.295, 0.294 and
0.301 mA at code 0, at tt, slow and fast.

The IREF path is an NMOS switch with its gate at RUN, so while running the pin sits a V_GS under
VDDD, 0.24 V at the slow corner. Your reference sink must deliver its 10 uA from there. The bench's
own sink, a kit NMOS mirror, passes 9.43 uA at slow for that reason, and the errors above
are against the current that it passes.

Open items
----------

signoff/pending lists every open item with its reason. Besides accuracy_mismatch, five items
stand there. The first three carry their recorded attempts in doc/failures.rst:

- ``step-time``: the whole-circuit ``step`` run takes about 4 minutes of CPU at typical, not the 2
  minutes planned (247 s for f59f4db with EN, 221 s for 685fa4e before it, ``signoff sim
  signoff/servo.toml step --corner tt -j 1`` on the same machine). The ``enable`` run adds 306 to
  345 s of CPU at each corner. CI as a whole took 11.1 minutes on 8 cores for 6b1acbf.
- ``step-undershoot``: the stretch row step_undershoot is missed (12.4 to 13.8 % against 5 %).
- ``crossing-ota-op``: the block bench ``ota_block`` of ``make crossings`` finds no operating
  point for its open-loop sweep at ss MOS with bcs passives; the whole servo's ``loop`` at that
  crossing converges with 58.4 degrees (doc/crossings.rst).
- ``crossing-wake-time``: at ss MOS, 3.6 V and 125 C the wake to code 63 takes longer than 15 us
  (Power-down and wake).
- ``order-vddd-with-vdd``: with VDDD rising together with VDD to 3.6 V, an hv pair passes 3.3 V for
  a few hundred nanoseconds (Start-up).
