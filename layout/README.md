# Drawn blocks

Two blocks are drawn, the servo core and the current DAC. Each is written by a short klayout.db
script in this folder, from the kit's cells and SG13_dev PCells, with hand-placed wires and vias.
The servo simulates both from their extracted netlists.

## Servo core

The drawn core holds the replica, the 25 LNA units, the rppd base feed and R_ER of
netlist/core.spice. It is written by layout/core.py with klayout.db, from the kit's fixed
npn13G2 cell and the SG13_dev rppd and rsil PCells, with hand-placed wires and vias. The block
measures 63.4 x 70.8 um to the outer edge of its guard ring.

![Core layout](../doc/core_layout.png)

### Building

You build the GDS and the picture from the project's root with the kit's Python, which has the
klayout module:

    $PYTHON_EXE layout/core.py build/layout/core.gds
    $PYTHON_EXE layout/png.py build/layout/core.gds doc/core_layout.png

The layout script takes its path as an argument, and this is also the default. PDK_ROOT defaults
to /opt/pdk. `make layout` and `make layout-png` build both blocks and both pictures. Then you
check the block:

    signoff run signoff/core.toml -j 2

`signoff extract signoff/core.toml core` writes build/extracted/core.spice in a few seconds,
which is the quickest check after an edit.

### Transistor array

The 35 npn13G2 cells abut in 7 columns and 5 rows, at the cell's own pitch of 6.7 x 7.11 um.
The map below has the top row first.

| Row | Units |
|---|---|
| 5 | D L L D L L D |
| 4 | L L L L L L L |
| 3 | D L L R L L D |
| 2 | D L L L L L D |
| 1 | D L L L L L D |

R is the replica (XQR), L an LNA unit and D a dummy. The map is mirrored about the replica's
column, and the LNA units' row offsets from the replica sum to zero, so the 25 units have
their centroid on the replica. The nine dummies have collector, base and emitter shorted to
their ring, and LVS drops them.

Each cell's substrate ring is contacted and framed in Metal1, and the frames join into one
grid that is tied to the guard ring. Each row has collector, emitter and base tracks on
Metal3. Columns 2, 3, 5 and 6 carry Metal4 straps that join the tracks to the LNA_C bus
(Metal3) and the LNA_E bus (Metal4) above the array, and to the LNA_B bus (Metal3) below it.
The replica's column is kept free of LNA straps. Its collector leaves north on Metal5 as VCOL,
its emitter west on Metal5 to R_ER, and its base south on Metal4 to the end of R_BR.

| Net | Bus | Straps | Row tracks |
|---|---|---|---|
| LNA_C | Metal3, 4 um | 4 on Metal4, 1.7 um | Metal3, 1.15 um |
| LNA_E | Metal4, 4 um | 4 on Metal4, 2 um | Metal3, 1.6 um |
| LNA_B | Metal3, 1 um | 4 on Metal4, 0.8 um | Metal3, 1.15 um |

### Resistors

The rppd block below the array has 28 columns at a 2 um pitch. Each column has an R_F
segment (1 x 1.8 um) in the lower row and an R_BL segment (1 x 9.5 um) above it, joined on
Metal1. Column 14 is the LNA feed, R_F from BIAS to TAP and R_BL from TAP to LNA_B. The other
25 pairs, 12 on its left and 13 on its right, are chained in series on Metal2 into R_BR, from
BIAS to RBASE, so that R_BR and the LNA feed share one gradient. The end columns are dummies with both heads
tied to GND. R_ER (rsil, 4 x 0.86 um) stands upright west of the replica's row.

### Ports

| Port | Layer | Place |
|---|---|---|
| BIAS | Metal3 | Bus under the rppd block |
| TAP | Metal3 | West edge, between the rppd rows |
| RBASE | Metal3 | Above the rppd block, east end |
| VCOL | Metal5 | North edge, over the replica's column |
| LNA_B | Metal3 | Bus under the array |
| LNA_C | Metal3 | Bus over the array |
| LNA_E | Metal4 | Bus over the LNA_C bus |
| GND | Metal1 | Guard ring |

### Checks

signoff/core.toml runs the kit's DRC deck, LVS against netlist/core.spice, capacitance
extraction, and the row replica_ratio from bench/core_ratio.spice. That bench holds both
collectors at VCC, returns LNA_E through 0.15 ohm, sweeps BIAS, and prints the LNA current
against 25 times the replica's at 10 and 200 uA in the replica.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 79 devices and 8 ports match |
| Wiring capacitance | 300.1 fF |
| replica_ratio at tt, slow and fast | 0.001, 0.250 and 0.309 % |

The extraction carries capacitance only, so the resistance of the VCOL, REPE and bus wiring
is not simulated. The wire-load estimates that netlist/core.spice once carried are left out,
since the extracted netlist has the drawn wiring.

The planted fault tests/faults/replica_base_via_left_out.patch drops the Via3 cuts between
the replica's base track and the RBASE strap. LVS catches it.

## Current DAC

The drawn DAC holds every device of netlist/dac.spice: the unit sources of the reference diode,
the offset branch and the six bits in a common-centroid array, and the cascodes, switch pairs,
cascode bias and the reference's gate resistor beside it. layout/dac.py writes it. The block
measures 112.5 x 140.1 um.

![DAC layout](../doc/dac_layout.png)

### Unit array

Every unit is one sg13_hv_pmos finger, 2 um wide and 3 um long. The LSB has 3 units and the
reference and the offset 10 each, which gives an LSB of 0.3 IREF where the code law asks for 19/63
(0.3016). Code 63 then comes out 0.5 % low, a line of the accuracy budget. The exact ratio would
need 1323 fingers. The 209 units fill 11 rows of 19 at a pitch of 4.4 x 5.8 um, all in one
orientation. The map below has the top row first, with the bit number for a bit's unit, O for the
offset and R for the reference. layout/dac.py prints it as it runs.

    5 1 5 4 5 3 5 R 4 5 O 5 2 4 5 3 5 4 5
    5 4 5 R 5 4 5 3 5 O 4 5 2 5 4 5 3 5 4
    1 5 4 5 R O 5 4 5 3 5 4 5 0 5 2 4 5 3
    5 3 R 5 4 5 O 5 4 5 3 5 4 2 5 5 4 3 5
    5 4 O 5 3 5 4 5 1 5 4 5 3 5 4 5 2 5 4
    R 5 2 4 5 3 5 4 5 0 5 4 5 3 5 4 2 5 R
    4 5 2 5 4 5 3 5 4 5 1 5 4 5 3 5 O 4 5
    5 3 4 5 5 2 4 5 3 5 4 5 O 5 4 5 R 3 5
    3 5 4 2 5 0 5 4 5 3 5 4 5 O R 5 4 5 1
    4 5 3 5 4 5 2 5 4 O 5 3 5 4 5 R 5 4 5
    5 4 5 3 5 4 2 5 O 5 4 R 5 3 5 4 5 1 5

The script deals the nets over the lower half of the array in row order, each in proportion to its
count, and mirrors every unit through the centre unit, which is bit 0's. Each net's centroid is
then the array's centre, and the script checks it.

A ring of four dummies surrounds the array: two upright ones of the units' length beside the rows
and two flat ones above and below. Each unit then sees active and poly at the array's pitch on
every side. All their terminals are on VDD, and LVS drops them.

Each row has a VDD rail on a well tap below it, a poly bar that joins its gates above it, and nine
Metal2 tracks over it, one for each drain net (REFMID for the reference) and one for VBP. A unit's
drain rises on Metal1 to its net's track. The tracks run east to nine Metal3 buses, which drop to a
Metal2 channel under the array.

### Periphery

The cascodes stand in one VDD well under the channel, bottoms aligned on the VCASC line, with
fingers of at most 24 um. The reference has a cascode too, with its start-up clamp beside it. Each
bit's switch pair stands under its cascode in a well of its own on the pair's common node, with the
two sources facing each other across the well tap. The DACOUT and GND lines run on Metal2 under all
the pairs. The cascode bias and the gate resistor XRGATE sit west of the cascodes.

### Ports

| Port | Layer | Place |
|---|---|---|
| VDD | Metal1 | Tap ring around the array |
| IREF | Metal3 | Riser from the reference's cascode |
| VBP | Metal3 | Bus east of the array |
| D0 to D5, DB0 to DB5 | Metal1 | Gate contacts above each switch pair |
| DACOUT, GND | Metal2 | Lines under the switch pairs |

### Simulation netlist

The servo's benches simulate the DAC from build/layout/dac_merged.spice, which `make layout`
writes. It is Magic's extraction, every wiring capacitance included, with each set of identical
fingers in parallel written as one device with m by tools/merge_parallel.py. The kit's mismatch
model draws such a device with sigma divided by sqrt(m W L), the spread of the set's total current.
Finger by finger, the whole-circuit operating point failed at typical and the step run at typical
passed its 20-minute limit (doc/failures.rst). The DAC's own row and LVS use Magic's extraction
finger by finger.

### Checks

signoff/dac.toml runs the kit's DRC deck, LVS against netlist/dac.spice, capacitance extraction,
and the row dac_code_error from bench/dac_block.spice. That bench holds DACOUT at 1.25 V and prints
the output against IREF times (1 + 19 code / 63) at codes 0, 1, 2, 4, 8, 16, 31, 32, 62 and 63.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 251 fingers, 4 of them dummies; 51 devices and 33 nets on each side once parallel fingers are merged and the dummies dropped, match |
| Wiring capacitance | 2537 fF |
| dac_code_error at tt, slow and fast | 0.50, 0.50 and 0.48 % |

These come from the clean-clone CI run of 504f7e7. The extraction carries capacitance only.

The planted fault tests/faults/dac_unit_via_left_out.patch leaves out the Via1 that joins one bit 5
unit's drain to its track. LVS catches it.
