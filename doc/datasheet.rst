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
headroom and VCC is present, then releases it slowly enough for the loop to follow.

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
     - about VDD - 1 V
     - 10 uA reference current, sunk to ground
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
from the drawn core's extracted netlist (capacitance only) with every other block from its
schematic, and the logic co-simulated in the whole-circuit run. model_agreement compares the
Python model with a transistor-level run at the same corner. Every bench loads the IP with the
test load: the core's 25 LNA units as a common-emitter stage with L_E of 0.1 nH and 0.15 ohm, L_C
of 4 nH and 6 ohm, and 10 pF to a 50 ohm source and to a 50 ohm load.

The values come from the CI run of c98f579 (``.ci/run`` on a clean clone, which calls
``signoff run signoff/servo.toml``), and ``tools/datasheet_table.py`` (``make datasheet-table``)
writes the table from its spec/values.csv. signoff calls every
transistor-level row "schematic" because the DAC, OTA, limiter and drivers come from their
schematics, and the table names the extracted core beside them.

.. include:: datasheet_table.rst

The row accuracy_mismatch is unmet and out of reach with the kit's npn13G2 mismatch model, which
draws each instance's area with a 10 % sigma whatever its size. The whole circuit gives 29.5, 28.9
and 31.0 % at mean plus 3 sigma at tt, slow and fast, with 23.6, 23.0 and 24.2 % in the worst
sample and a smallest step of 0.79 LSB (30 fixed-seed samples a corner in the CI run of c98f579,
extracted core, computed from the samples' run logs). Sample 24 at tt and at slow gives no value, because ngspice stops
at a dummy unit of the drawn core (doc/failures.rst), so those corners count 29 samples and the
table above shows no value for the row. The replica-to-LNA ratio alone then
spreads by 34 % at mean plus 3 sigma with one replica unit, and by 13.5 % with four replica units
and 100 LNA units, the best figure of three recorded attempts (doc/failures.rst). Meeting 6 % would
need 26 replica units and 650 LNA units. The model's record over 200 samples at each corner gives
26.5 % at tt, 26.1 % at slow and 27.2 % at fast for the worst code, at mean plus 3 sigma, and no
sample that loses monotonicity (``make model-records``, model). The design stays with one replica
unit, which keeps the LNA at its intended current density. If your application needs the
specified accuracy with mismatch, trim the LNA current once at test with the code.

Beyond the specification's rows, signoff/servo.toml holds the project's own rows, all met in the
same CI run at tt, slow and fast:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - hv_stress_step, the largest voltage across an sg13_hv device pair, whole circuit
     - 3.3 V
     - 2.54 V
     - 2.53 V
     - 2.97 V
     - step
   * - hv_stress_ramp, the same during the 10 us supply ramp
     - 3.3 V
     - 2.54 V
     - 2.43 V
     - 2.97 V
     - ramp
   * - hv_stress_order, the same with VCC held off for 20 us
     - 3.3 V
     - 2.75 V
     - 2.67 V
     - 3.19 V
     - order
   * - rppd_noise_known_answer, a lone rppd's noise against 4kTR
     - 1 %
     - 8.8e-5 %
     - 9.3e-5 %
     - 8.2e-5 %
     - noise_rppd
   * - drive_crossing_rising, the lower line of any switch pair while the code rises
     - 10 % of VDDD
     - 2.90 %
     - 2.41 %
     - 3.80 %
     - step
   * - drive_crossing_falling, the same while the code falls
     - 10 % of VDDD
     - 3.32 %
     - 2.59 %
     - 4.45 %
     - step
   * - limiter_release_collector, collector peak through hold, release and a late VCC
     - 1.5 V
     - 1.284 V
     - 1.265 V
     - 1.312 V
     - limiter_block
   * - limiter_light_load_collector, highest collector at fixed loads of 10 nA to 200 uA
     - 1.5 V
     - 1.307 V
     - 1.300 V
     - 1.311 V
     - limiter_load
   * - limiter_light_load_swing, collector swing at those loads at -40, 27 and 125 C
     - 10 mV
     - 0 mV
     - 0 mV
     - 0 mV
     - limiter_load

The transistor-level rows come from the schematic of the DAC, OTA, limiter and drivers with the
extracted core where the bench includes it; limiter_block and limiter_load hold the limiter alone
with a DAC copy, and noise_rppd is a lone resistor.

Current and error
-----------------

.. image:: current_error.png

LNA current and its error against the code at the three corners (``dc`` bench, extracted core,
``make datasheet``). The error stays within 0.6 % of the code at every corner without mismatch.
The largest terms are the R_ER temperature coefficient (rsil against the flat test load), the
avalanche difference between replica and LNA, and the DAC (the model's split in ``model/``).

Step response
-------------

.. image:: step.png

LNA current for the code step from 8 to 56 and back at typical, with the logic co-simulated
(``step`` bench, extracted core). The logic steps the code one LSB a clock, so the full-scale
step of 63 codes takes 3.15 us of ramp, and the 48-code step 2.4 us. The current stays within
1 % of its final value from 2.9 us after the code changes at typical, 3.4 us at slow and 2.7 us at
fast.

Loop gain
---------

.. image:: loop.png

Servo loop gain and phase at codes 0 and 63 at typical (``loop`` bench, extracted core, double
injection at the OTA output). The crossover sits near 1 MHz at every code and corner, with a
phase margin of 54 degrees or more.

Bias noise
----------

.. image:: noise.png

Noise of the bias network at the LNA base from 100 MHz to 6 GHz at codes 0 and 63 (model record,
``make model-records``). R_BL's thermal noise dominates over the whole band. The OTA's share,
which C_F filters, is a third of the total at 100 MHz and under 4 % of it at 600 MHz. At 600 MHz
and typical the model gives 0.1399 nV/rtHz at code 0, as does the ``noise`` bench (``.noise``,
extracted core). ngspice has no periodic noise analysis, so the clocked logic's noise is not part
of either figure.

LNA emitter and collector paths
-------------------------------

.. image:: emitter.png

The servo copies the replica's base voltage to the LNA array, so the LNA current is right only
while the replica's emitter resistor R_ER is 25 times the resistance of your LNA's emitter path.
The figure shows the current error against the emitter-path resistance with R_ER left at its
0.15 ohm setting (``emitter_sweep`` bench, schematic, typical). The error at code 63 passes 2 %
once the emitter path exceeds about 0.33 ohm, and reaches 3.5 % at 0.5 ohm. Set the core's
``emitter_ohm`` parameter to your emitter path (0.125 to 1 ohm) and redraw R_ER to the length that
``netlist/core.spice`` computes. The worst error over all 64 codes then stays at 0.32 % from 0.3 to
1 ohm (doc/emitter_path.rst).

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

Start-up
--------

VDD and VCC may come up in either order (``ramp`` and ``order`` benches). VDDD arriving after
both was not simulated, so bring VDDD up first or with VDD. Hold RST_N low until VDDD and CLK
run, then release it.
While RST_N is low the DAC sits at code 0.

1. While VDD is too low for the OTA's input stage, or VCC is below about 1 V, the limiter holds
   the DAC current off, the DAC current returns to ground, and the OTA output waits at 0.56 to
   0.79 V.
2. Once both are present, the hold ends and the limiter's gate rises slowly, so the DAC current
   reaches the replica at a pace the loop can follow. At the slow corner the current at code 0 is
   within 1 % of its value about 8 us after VDD arrives (``step``).
3. The loop then follows each code change by one LSB a clock.

When VCC arrives late, the hold lasts as long as VCC is missing, with no terminal pair of any
high-voltage device above 3.3 V even at VDD of 3.6 V (``order`` bench: 2.75, 2.67 and 3.19 V at
tt, slow and fast). After VCC arrives the current at code 63 is within 0.6 % of its value at
every corner 22 us later, and the replica collector peaks at 1.31 V or less.

During a 10 us VDD ramp at code 63 the replica collector peaks at 1.30 to 1.31 V, below its
1.5 V limit (``ramp``).

Open items
----------

signoff/pending lists every open item with its reason. Besides accuracy_mismatch, three items
stand there, each with its recorded attempts in doc/failures.rst:

- ``ci-time``: CI takes more than the 30 minutes planned on 8 cores, because every dc run at the
  slow corner is solved code by code by gmin stepping from zero. ngspice's continuation from one
  code to the next fails there whenever the kit's HBT model is mapped to -20 C or below.
- ``step-time``: the whole-circuit ``step`` run takes about 8 minutes of CPU at typical, not 2.
- ``crossing-ota-op``: the block bench ``ota_block`` of ``make crossings`` finds no operating
  point for its open-loop sweep at ss MOS with bcs passives; the whole servo's ``loop`` at that
  crossing converges with 58.4 degrees (doc/crossings.rst).
