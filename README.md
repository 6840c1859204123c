# heightmark-servo

A programmable servo-bias IP for the npn13G2 low-noise amplifier of a sub-6 GHz receiver, in IHP
SG13G2 at transistor level. A 6-bit code sets the LNA collector current in equal steps from
0.25 mA at code 0 to 5 mA at code 63:

    I_LNA(code) = 0.25 mA + code x 75.40 uA

A binary PMOS current DAC drives a 1:25 replica of the LNA array. A two-stage Miller OTA
compares the replica collector with the 1.2 V collector rail and drives both bases, so the
loop holds the LNA current against supply, temperature and process. All accuracy is relative
to the 10 uA reference that you supply.

## Block diagram

    IREF 10 uA -> dac (PMOS, sg13_hv) -> limiter -> VCOL (replica collector) ---+--> ota (+)
                    ^ switch gates at VDDD         C_COL to GND               |     VCC -> ota (-)
    CODE -> servo_ctrl -> drivers                  C_f to the replica base ---+
                                                   replica npn13G2, emitter through R_ER
    ota output --+-- R_F --+-- R_BL ---------------> LNA_B (25 units) <-- 10 pF <-- RF source
                 |         C_F
                 +-- R_BR = 25 (R_F + R_BL) -------> replica base

The limiter holds the DAC current off until the OTA input stage has headroom and VCC is
present, then releases it slowly. The DAC dumps its unused current to ground.

| Block | File | Contents |
|---|---|---|
| core | netlist/core.spice | Replica, 25 LNA units, R_F, R_BL with the C_F tap, R_BR, R_ER |
| dac | netlist/dac.spice | Reference diode, cascode bias, 63-unit offset branch, bits of 19 x 2^k units |
| ota | netlist/ota.spice | Two-stage Miller OTA with C_c and R_z, output hold |
| limiter | netlist/limiter.spice | Series NMOS, tracking gate bias, collector clamp, start-up hold |
| servo_ctrl | rtl/servo_ctrl.sv | Code sampling, one-LSB-a-clock stepping, async reset to 0, drive with direction-dependent edges |
| drivers | netlist/drivers.spice | Transistor-level buffers at VDDD, one for each switch gate line |
| servo_bias | netlist/servo_bias.spice | Top level with the co-simulated logic, C_F, C_f, C_COL and the loop probe |

The logic runs in the whole-circuit benches as a co-simulation. `make logic` maps
rtl/servo_ctrl.sv onto the kit's sg13g2 cells with Yosys, writes the functional gate-level
netlist from the kit's Liberty, and compiles it with Icarus into build/logic/servo_ctrl.vvp,
which ngspice loads through d_cosim. Only the drivers of the DAC switch gates are transistors.

Each bit has a rising-edge register and a falling-edge copy. The dump gate line is their AND and
the output gate line their NOR, so the line that turns a switch on moves at the rising clock edge
and the line that turns the other switch off moves 25 ns later, at the falling edge. Both
switches of a changing bit conduct during that half cycle, in either direction, and the cascode
drain is never left without a path.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | DAC, OTA and limiter rail |
| VCC | supply | 1.2 V | LNA collector rail and the servo's reference |
| VDDD | supply | 1.08 to 1.32 V | Logic rail and the swing of the DAC switch gates |
| GND | ground | 0 V | Ground and substrate |
| IREF | input | about VDD - 1 V | 10 uA reference, sunk to ground |
| CLK | input | VDDD | 20 MHz clock |
| RST_N | input | VDDD | Asynchronous reset, active low, sets the DAC code to 0 |
| CODE0 to CODE5 | input | VDDD | Target code, sampled on the rising clock edge |
| LNA_B, LNA_C, LNA_E | RF | | LNA array base, collector and emitter |

## Results

The figures below come from `signoff sim signoff/servo.toml BENCH --corner CORNER` with the
bench named in the table. The drawn core is simulated from its extracted netlist (capacitance
only) and every other block from its schematic. Every bench loads the IP with the test load (L_E
0.1 nH and 0.15 ohm, L_C 4 nH and 6 ohm, 10 pF to a 50 ohm source and to a 50 ohm load). The
corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, passives and HBT wcs) and fast (ff, 3.6 V,
125 C, bcs). Mismatch figures come from `signoff run` and are in doc/failures.rst.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Current error, worst of 64 codes | 0.32 % | 0.58 % | 0.15 % | 6 % | dc |
| Smallest step between codes | 0.994 LSB | 0.991 LSB | 0.996 LSB | above 0 | dc |
| Current change over 2.7 to 3.6 V | 0.022 % | 0.023 % | 0.020 % | 1 % | supply |
| Current drift over -40 to 125 C | 0.75 % | 0.59 % | 0.90 % | 3 % | drift |
| Phase margin, worst of codes 0 and 63 | 58.7 deg | 62.0 deg | 54.2 deg | 50 deg | loop |
| Crossover at codes 0 and 63 | 1.03, 1.12 MHz | 0.99, 1.04 MHz | 1.01, 1.19 MHz | | loop |
| Bias noise at LNA_B, 600 MHz | 0.140 nV/rtHz | 0.116 nV/rtHz | 0.172 nV/rtHz | 0.3 nV/rtHz | noise |
| Collector peak, 10 us supply ramp | 1.320 V | 1.324 V | 1.340 V | 1.5 V | ramp |
| Current error after the ramp | 0.33 % | 0.58 % | 0.16 % | 6 % | ramp |
| Whole circuit: error at codes 8, 56, 8 and 63 | 0.33 % | 0.58 % | 0.16 % | 6 % | step |
| Whole circuit: settling, 8 to 56 and back | 2.87 us | 3.33 us | 2.61 us | 5 us | step |
| Whole circuit: supply current at code 63 | 300 uA | 300 uA | 301 uA | 550 uA (tt) | step |
| Largest voltage across an hv device pair, whole circuit | 2.68 V | 2.69 V | 3.13 V | 3.3 V | step |
| Largest voltage across an hv device pair, VCC held off 20 us | 3.296 V | 2.70 V | 3.59 V | 3.3 V | order |
| Lower line of a switch pair during code ramps, worst direction | 3.3 % of VDDD | 2.6 % of VDDD | 4.5 % of VDDD | 10 % | drivers |

The step run co-simulates the logic and takes about 8 minutes of CPU at each corner. With VCC
held off and VDD at 3.6 V the start-up hold keeps the OTA output low, which leaves 3.59 V across
the OTA's output PMOS, over the 3.3 V rating. The accuracy row with mismatch is out of reach
with the kit's HBT mismatch model (doc/failures.rst). The emitter-path sensitivity is in
doc/emitter_path.rst and the crossings of the ranges in doc/crossings.rst. signoff/pending lists
every open item with its reason.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with d_cosim and Icarus Verilog's
libvvp, Icarus Verilog, Yosys with read_slang, and `signoff`,
the project's sign-off tool. `signoff` judges the benches against the specification's table in
signoff/servo.limits.toml and prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the whole circuit at typical, with the synthesised logic co-simulated:

    make step

Run the tests as CI does (logic and core layout built from source, generated includes compared,
the project's own tests, then the whole sign-off of the drawn core and of the IP):

    make check
    signoff run signoff/core.toml
    signoff run signoff/servo.toml

.ci/run installs what CI needs, runs these three commands and prints signoff/pending.

## Documents

- doc/design_review.rst: the review cases, their fixes and the runs that cover them.
- doc/failures.rst: design failures met on the way, with cause and fix.
