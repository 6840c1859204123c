Crossings of the ranges
=======================

The signed-off corners hold process, supply, temperature and the passives together. The runs
below take each block's shortest bench, and the supply ramp of the whole IP, to the crossings
that those corners leave out: the slow corner at 3.6 V, the fast corner at 2.7 V, the MOS at one
extreme with the passives and HBT at the other, and the skewed MOS corners at 125 C. They come
from the schematic (the core extracted) and were made by ``make crossings``, which runs
``tools/crossings.sh`` with the corners of ``crossings/servo_crossings.toml``. The drivers were
run again after their output stages were resized, and the table gives those runs.

Every block works at every crossing. The DAC, OTA and limiter keep their function, and the IP
starts after the supply ramp within 1.2 % of its code with the collector under 1.34 V. The one
row missed is the project's own hv stress at 3.6 V: during the ramp at the slow corner at 3.6 V
and at ff with wcs passives, a pair reaches 3.49 and 3.41 V, as in the held state of the
``order`` bench at fast, which ``signoff/pending`` lists.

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
     - 79.4
     - 247
     - 7.79
     - 2.92

   * - fast, 2.7 V
     - 75.5
     - 363
     - 6.99
     - 1.97

   * - ss MOS, bcs passives and HBT
     - 81
     - 371
     - 8.83
     - 2.28

   * - ff MOS, wcs passives and HBT
     - 68.5
     - 244
     - 5.92
     - 3.39

   * - sf, 125 C
     - 73
     - 295
     - 6.51
     - 2.85

   * - fs, 125 C
     - 72.8
     - 294
     - 6.52
     - 2.86


``limiter_block``
-----------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - release at VDD
     - current uA
     - collector peak V

   * - slow, 3.6 V
     - 2.41
     - 203
     - 1.33

   * - fast, 2.7 V
     - 2.13
     - 202
     - 1.34

   * - ss MOS, bcs passives and HBT
     - 2.37
     - 201
     - 1.31

   * - ff MOS, wcs passives and HBT
     - 2.17
     - 204
     - 1.33

   * - sf, 125 C
     - 2.18
     - 203
     - 1.34

   * - fs, 125 C
     - 2.23
     - 203
     - 1.33


``drivers``
-----------

.. list-table::
   :header-rows: 1

   * - Crossing
     - lower line up %
     - lower line down %
     - common peak V

   * - slow, 3.6 V
     - 2.44
     - 2.64
     - 1.65

   * - fast, 2.7 V
     - 3.71
     - 4.37
     - 1.78

   * - ss MOS, bcs passives and HBT
     - 2.41
     - 2.58
     - 1.63

   * - ff MOS, wcs passives and HBT
     - 3.77
     - 4.51
     - 2.31

   * - sf, 125 C
     - 3.44
     - 3.71
     - 1.78

   * - fs, 125 C
     - 2.89
     - 3.57
     - 1.78


``ramp``
--------

.. list-table::
   :header-rows: 1

   * - Crossing
     - collector peak V
     - error %
     - hv pair V

   * - slow, 3.6 V
     - 1.33
     - 0.556
     - 3.48

   * - fast, 2.7 V
     - 1.34
     - 0.178
     - 2.61

   * - ss MOS, bcs passives and HBT
     - 1.31
     - 1.13
     - 2.65

   * - ff MOS, wcs passives and HBT
     - 1.33
     - 0.092
     - 3.41

   * - sf, 125 C
     - 1.33
     - 0.0349
     - 3.11

   * - fs, 125 C
     - 1.33
     - 0.0632
     - 3.13

