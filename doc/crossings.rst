Crossings of the ranges
=======================

The signed-off corners hold process, supply, temperature and the passives together. The runs
below take each block's shortest bench, and the supply ramp of the whole IP, to the crossings
that those corners leave out: the slow corner at 3.6 V, the fast corner at 2.7 V, the MOS at one
extreme with the passives and HBT at the other, and the skewed MOS corners at 125 C. They come
from the schematic (the core extracted) and were made by ``make crossings``, which runs
``tools/crossings.sh`` with the corners of ``crossings/servo_crossings.toml``, on the design with
the cascoded OTA output and the diode-tied DAC dump. The ``dac_block``, ``ota_block``,
``limiter_block`` and ``ramp`` runs predate the delayed-rise drivers and the one-register logic and
were not repeated with them; the ``drivers`` runs below were made with them. Every run below
predates the drawn DAC and simulates the schematic DAC, whose widths gave the LSB at 19/63 of IREF.
The drawn DAC's own row (signoff/dac.toml) covers tt, slow and fast, and its crossings were not
run. None of these runs was repeated with the power-down circuit (EN, the keeper, the followers on
the OTA's tail nodes and the limiter's STACK and HOLDTOP, XM6P under the OTA's output cascode and
the RC on the limiter's RUN sense), and the ``enable`` bench was not run at the crossings.

The DAC, limiter and drivers keep their function at every crossing, and the IP starts after the
supply ramp within 1.2 % of its code with the collector at 1.32 V or less. No terminal pair of an
sg13_hv device passes 2.97 V in the ramp at any crossing, so the project's own 3.3 V rows hold
there too.

The ``ota_block`` bench finds no operating point for its open-loop sweep at ss MOS with bcs
passives and HBT. Gmin and source stepping fail there, and the transient operating point ends
away from the servo's point, so the gain, zero and pole in that line are not the OTA's. The OTA's
release in the same run recovers in 2.17 us, and the whole servo's ``loop`` bench at the same
crossing (``signoff sim crossings/servo_crossings.toml loop --corner ss_bcs``) converges and
prints 58.4 degrees of phase margin, so the failure is the bench's, whose collector is an ideal
current source. Scratch copies of that run with gmin stepped by 100 and with the KLU solver did
no better (doc/failures.rst), so signoff/pending lists it as out of reach of this bench.

``dac_block``
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - error %
     - compliance %
     - leakage nA

   * - slow, 3.6 V
     - 0.273
     - 0.000573
     - -0.00452

   * - fast, 2.7 V
     - 0.0506
     - 0.033
     - -0.337

   * - ss MOS, bcs passives and HBT
     - 0.287
     - 0.000742
     - -0.00124

   * - ff MOS, wcs passives and HBT
     - 0.0535
     - 0.0328
     - -0.33

   * - sf, 125 C
     - 0.0488
     - 0.189
     - 0.527

   * - fs, 125 C
     - 0.0456
     - 0.0952
     - 3.2


``ota_block``
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain dB
     - zero kHz
     - second pole MHz
     - recovery us

   * - slow, 3.6 V
     - 79.3
     - 247
     - 7.77
     - 2.78

   * - fast, 2.7 V
     - 75.5
     - 363
     - 6.98
     - 1.82

   * - ss MOS, bcs passives and HBT
     - -38.9
     - 14.1
     - 44.8
     - 2.17

   * - ff MOS, wcs passives and HBT
     - 68.5
     - 244
     - 5.92
     - 3.32

   * - sf, 125 C
     - 73
     - 295
     - 6.51
     - 2.81

   * - fs, 125 C
     - 72.8
     - 294
     - 6.52
     - 2.82


``limiter_block``
-----------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - release at VDD
     - current uA
     - collector peak V

   * - slow, 3.6 V
     - 2.42
     - 203
     - 1.27

   * - fast, 2.7 V
     - 2.15
     - 202
     - 1.31

   * - ss MOS, bcs passives and HBT
     - 2.38
     - 201
     - 1.27

   * - ff MOS, wcs passives and HBT
     - 2.19
     - 204
     - 1.3

   * - sf, 125 C
     - 2.21
     - 203
     - 1.31

   * - fs, 125 C
     - 2.25
     - 203
     - 1.31


``drivers``
-----------

The drivers bench is a block bench: the drivers into the DAC's real switch gates with DACOUT held
at 1.3 V, every bit stepped both ways. These runs were made with the delayed-rise drivers
(``signoff sim crossings/servo_crossings.toml drivers --corner CROSSING``, schematic), not by
``make crossings``. The overlap is measured from the falling line's VDDD/2 crossing to the rising
line's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - overlap min ns
     - overlap max ns
     - lower line up %
     - lower line down %
     - common peak V

   * - slow, 3.6 V
     - 1.285
     - 1.381
     - 0.785
     - 0.637
     - 1.538

   * - fast, 2.7 V
     - 0.718
     - 0.766
     - 0.809
     - 1.170
     - 1.645

   * - ss MOS, bcs passives and HBT
     - 0.934
     - 0.985
     - 0.671
     - 0.977
     - 1.553

   * - ff MOS, wcs passives and HBT
     - 1.024
     - 1.078
     - 0.795
     - 0.878
     - 1.637

   * - sf, 125 C
     - 0.834
     - 0.861
     - 0.891
     - 1.063
     - 1.626

   * - fs, 125 C
     - 0.990
     - 1.026
     - 0.617
     - 0.848
     - 1.635


``ramp``
--------

.. list-table::
   :header-rows: 1

   * - Crossing
     - collector peak V
     - error %
     - hv pair V

   * - slow, 3.6 V
     - 1.32
     - 0.556
     - 2.75

   * - fast, 2.7 V
     - 1.31
     - 0.177
     - 2.51

   * - ss MOS, bcs passives and HBT
     - 1.3
     - 1.13
     - 2.43

   * - ff MOS, wcs passives and HBT
     - 1.3
     - 0.0948
     - 2.97

   * - sf, 125 C
     - 1.31
     - 0.0331
     - 2.65

   * - fs, 125 C
     - 1.31
     - 0.0612
     - 2.63

