LNA emitter path
================

The servo copies the replica's base voltage to the LNA array, so the LNA current is right only
while the replica's emitter resistor R_ER is 25 times the resistance of the LNA's emitter path.
The core's ``emitter_ohm`` parameter sets R_ER for the emitter path you have (0.15 ohm by default,
the test load's value). The kit's rsil at 4 um width draws values from 0.125 to 1 ohm. The drawn
core in ``layout/core.py`` carries the 0.15 ohm value, so another value needs the rsil redrawn to
the length that ``netlist/core.spice`` computes.

An emitter path that differs from the setting moves the current by about the emitter current
times the difference, over the thermal voltage. The table gives the current error against the
test load's emitter-path resistance, first with R_ER left at 0.15 ohm, then with ``emitter_ohm``
set to the same value. The figures come from the schematic at the typical corner, made by
``make emitter-sweep`` (``signoff sim crossings/servo_crossings.toml emitter_sweep --corner tt --schematic``).

.. list-table::
   :header-rows: 1

   * - Emitter path
     - R_ER
     - Code 0
     - Code 32
     - Code 63
   * - 0.001 ohm
     - 0.15 ohm setting
     - -0.02 %
     - +0.83 %
     - +1.11 %
   * - 0.1 ohm
     - 0.15 ohm setting
     - -0.11 %
     - +0.16 %
     - +0.15 %
   * - 0.15 ohm
     - 0.15 ohm setting
     - -0.15 %
     - -0.18 %
     - -0.32 %
   * - 0.2 ohm
     - 0.15 ohm setting
     - -0.20 %
     - -0.51 %
     - -0.79 %
   * - 0.3 ohm
     - 0.15 ohm setting
     - -0.29 %
     - -1.17 %
     - -1.72 %
   * - 0.5 ohm
     - 0.15 ohm setting
     - -0.47 %
     - -2.45 %
     - -3.50 %
   * - 0.75 ohm
     - 0.15 ohm setting
     - -0.69 %
     - -3.99 %
     - -5.63 %
   * - 1.0 ohm
     - 0.15 ohm setting
     - -0.91 %
     - -5.47 %
     - -7.64 %
   * - 0.3 ohm
     - matched
     - -0.15 %
     - -0.18 %
     - -0.32 %
   * - 0.5 ohm
     - matched
     - -0.15 %
     - -0.17 %
     - -0.31 %
   * - 0.75 ohm
     - matched
     - -0.15 %
     - -0.17 %
     - -0.30 %
   * - 1.0 ohm
     - matched
     - -0.15 %
     - -0.17 %
     - -0.29 %

With the 0.15 ohm setting the error passes 2 % at code 63 once the emitter path exceeds about
0.33 ohm. Set ``emitter_ohm`` to your LNA's emitter-path resistance, and the worst error over
all 64 codes stays at 0.32 % across 0.3 to 1 ohm.
