LNA emitter path
================

The servo copies the replica's base voltage to the LNA array, so the LNA current is right only
while the replica's emitter resistor R_ER is 25 times the resistance of the LNA's emitter path.
The core's ``emitter_ohm`` parameter sets R_ER for the emitter path you have (0.15 ohm by default,
the test load's value). The kit's rsil at 4 um width draws values from 0.125 to 1 ohm. The drawn
core in ``layout/core.py`` carries the 0.15 ohm value, so another value needs the rsil redrawn to
the length that ``netlist/core.spice`` computes.

An emitter path that differs from the setting moves the current by about the emitter current
times the difference, over the thermal voltage, so the error grows with the code and is largest
at code 63. ``make emitter-sweep`` (``signoff sim crossings/servo_crossings.toml emitter_sweep
--corner tt --schematic``) measures it on the schematic at the typical corner. It prints the error
at codes 0, 32 and 63 for emitter paths from 0.001 to 1 ohm with R_ER left at 0.15 ohm, then for
0.3 to 1 ohm with ``emitter_ohm`` set to the same value, and the worst error over all 64 codes of
each set.

The recorded figures of that sweep predate the drawn DAC, whose LSB of 0.3 IREF against the code
law's 19/63 takes a further 0.5 % off code 63, so they are withdrawn and no table is given here.
The sweep was not rerun on the present netlists. Run ``make emitter-sweep`` for the figures of the
design as it stands before you choose ``emitter_ohm``.
