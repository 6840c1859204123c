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
present, then releases it slowly. The DAC dumps its unused current to ground. EN low powers the
IP and the LNA down, and EN high wakes the servo through the same hold at the code the logic kept.

| Block | File | Contents |
|---|---|---|
| core | netlist/core.spice | Replica, 25 LNA units, R_F, R_BL with the C_F tap, R_BR, R_ER |
| dac | netlist/dac.spice | 209 unit fingers in a common-centroid array (reference and offset of 10 each, bit k of 3 x 2^k), a cascode on every branch and on the reference, switch pairs, cascode bias |
| ota | netlist/ota.spice | Two-stage Miller OTA with C_c and R_z, cascoded output stage with a grounded-gate guard under the cascode, hold that closes the second stage on itself |
| limiter | netlist/limiter.spice | Series NMOS, tracking gate bias, collector clamp, start-up hold, which EN low holds as a missing VCC does |
| servo_ctrl | rtl/servo_ctrl.sv | Code sampling, one-LSB-a-clock stepping, async reset to 0, one register a bit for both lines of its switch pair, both lines high while EN is low |
| drivers | netlist/drivers.spice | Transistor-level NOR stages at VDDD, one for each switch gate line, that fall at once and rise after an RC delay of about 1 ns, and the EN buffer that gives RUN and OFF |
| servo_bias | netlist/servo_bias.spice | Top level with the co-simulated logic, C_F, C_f, C_COL, the loop probe, the IREF switch, the LNA base pull-down and the power-down keeper |

The logic runs in the whole-circuit benches as a co-simulation. `make logic` maps
rtl/servo_ctrl.sv onto the kit's sg13g2 cells with Yosys, writes the functional gate-level
netlist from the kit's Liberty, and compiles it with Icarus into build/logic/servo_ctrl.vvp,
which ngspice loads through d_cosim. Only the drivers of the DAC switch gates are transistors.

Each bit has one rising-edge register. The dump gate line carries the bit and the output gate
line its complement, so both lines of a changing bit move together at the rising clock edge. The
overlap of the two switches is made in the drivers. Each gate line falls at once and rises after
a fixed delay, so the switch that turns on conducts before the other one turns off, in either
direction, and the cascode drain is never left without a path.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | DAC, OTA and limiter rail |
| VCC | supply | 1.2 V | LNA collector rail and the servo's reference |
| VDDD | supply | 1.08 to 1.32 V | Logic rail and the swing of the DAC switch gates |
| GND | ground | 0 V | Ground and substrate |
| IREF | input | 0.24 to 0.60 V | 10 uA reference, sunk to ground; the IP opens the path while EN is low |
| CLK | input | VDDD | 20 MHz clock |
| RST_N | input | VDDD | Asynchronous reset, active low, sets the DAC code to 0 |
| CODE0 to CODE5 | input | VDDD | Target code, sampled on the rising clock edge |
| EN | input | VDDD | High: the servo runs. Low: the IP and the LNA are powered down; the logic keeps its code and goes on stepping toward CODE |
| LNA_B, LNA_C, LNA_E | RF | | LNA array base, collector and emitter |

## Results

doc/datasheet.rst is the datasheet: the pin table, operating conditions, every specification row
at every corner with its margin, the main curves, what you must match in the LNA, and the
start-up sequence. The summary below comes from a CI run of 6b1acbf (`.ci/run` on a clean clone
with an empty HOME, which runs `make check` and `signoff run` on each configuration; its
spec/values.csv and run logs), with the bench named in the table. The drawn core and DAC are
simulated from their extracted netlists (capacitance only, the DAC's parallel fingers merged) and
every other block from its schematic. Every bench loads the IP with the test load (L_E 0.1 nH and
0.15 ohm, L_C 4 nH and 6 ohm, 10 pF to a 50 ohm source and to a 50 ohm load). The corners are tt
(3.3 V, 27 C), slow (ss, 2.7 V, -40 C, passives and HBT wcs) and fast (ff, 3.6 V, 125 C, bcs).

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Current error, worst of 64 codes | 0.78 % | 0.96 % | 0.66 % | 6 % | dc |
| Current error with mismatch, mean plus 3 sigma of 30 samples | 27.2 % | 26.7 % | 27.9 % | 6 %, out of reach | dc |
| Smallest step between codes, worst of 30 mismatch samples | 0.76 LSB | 0.77 LSB | 0.75 LSB | above 0 | dc |
| Current change over 2.7 to 3.6 V | 0.033 % | 0.055 % | 0.024 % | 1 % | supply |
| Current drift over -40 to 125 C | 0.67 % | 0.50 % | 0.84 % | 3 % | drift |
| Phase margin, worst of codes 0 and 63 | 58.7 deg | 62.0 deg | 54.4 deg | 50 deg | loop |
| Bias noise at LNA_B, 600 MHz | 0.140 nV/rtHz | 0.116 nV/rtHz | 0.172 nV/rtHz | 0.3 nV/rtHz | noise |
| Collector peak, 10 us supply ramp | 1.294 V | 1.310 V | 1.311 V | 1.5 V | ramp |
| Current error after the ramp | 0.78 % | 0.96 % | 0.66 % | 6 % | ramp |
| Whole circuit: error at codes 8, 56, 8 and 63 | 0.77 % | 0.95 % | 0.65 % | 6 % | step |
| Whole circuit: settling, 8 to 56 and back | 3.76 us | 4.07 us | 3.48 us | 5 us | step |
| Whole circuit: supply current at code 63 | 295 uA | 294 uA | 296 uA | 550 uA (tt) | step |
| Model against transistors, error at code 32 | 0.004 pp | 0.003 pp | 0.032 pp | 1.5 pp | model |
| DAC alone against its code law, ten codes (own row of signoff/dac.toml) | 0.50 % | 0.50 % | 0.48 % | 1 % | dac_block |
| Clocks taken by the 48-code ramps, up and down (own row) | 48.0, 48.0 | 48.0, 48.0 | 48.0, 48.0 | 47.5 to 48.5 | step |
| Fall below the running peak in a rising ramp (own row) | 0.002 LSB | 0.002 LSB | 0.001 LSB | 1 LSB | step |
| Rise above the running low in a falling ramp (own row) | 0.004 LSB | 0.004 LSB | 0.004 LSB | 1 LSB | step |
| Overshoot after 8 to 56 (stretch) | 4.1 % | 4.5 % | 3.7 % | 5 % | step |
| Undershoot after 56 to 8 (stretch, missed) | 12.9 % | 13.8 % | 12.5 % | 5 % | step |
| Current with CLK held high 20 us mid-ramp, against its code (own row) | 0.60 % | 0.76 % | 0.47 % | 1 % | clock_stop |
| Current with CLK held low 20 us mid-ramp, against its code (own row) | 0.68 % | 0.86 % | 0.55 % | 1 % | clock_stop |
| Overlap of a switch pair's lines (own rows) | 0.90 to 0.94 ns | 1.26 to 1.38 ns | 0.71 to 0.76 ns | 0.5 to 2 ns | drivers |
| Lower line of a switch pair, code rising and falling (own rows) | 0.53, 0.87 % | 0.42, 0.71 % | 0.69, 1.21 % | 10 % of VDDD | step |
| Largest voltage across an hv device pair, whole circuit | 2.54 V | 2.56 V | 2.97 V | 3.3 V | step |
| Largest voltage across an hv device pair, supply ramp | 2.54 V | 2.46 V | 2.97 V | 3.3 V | ramp |
| Largest voltage across an hv device pair, VDDD up before VDD ramps, VCC held off 20 us or EN low through the VDD ramp | 3.30 V | 2.68 V | 3.24 V | 3.3 V | order |
| Collector peak through hold, release and late VCC (own row) | 1.284 V | 1.265 V | 1.312 V | 1.5 V | limiter_block |
| Highest collector, fixed loads 10 nA to 200 uA (own row) | 1.307 V | 1.300 V | 1.311 V | 1.5 V | limiter_load |
| Collector swing at those loads (own row) | 0 mV | 0 mV | 0 mV | 10 mV | limiter_load |
| rppd noise against 4kTR (own row) | 8.8e-5 % | 9.3e-5 % | 8.2e-5 % | 1 % | noise_rppd |
| Powered-down VDD current, IREF path open (own rows) | 0.30 uA | 0.21 uA | 8.55 uA | 1 uA (tt, slow), 10 uA (fast) | enable |
| Powered-down LNA current (own row) | 1.0 nA | 1.0 nA | 3.2 nA | 1 uA | enable |
| EN falling to the LNA current under 1 % of its code (own row) | 15 ns | 23 ns | 15 ns | 2 us | enable |
| EN rising to within 1 % of the code, worst of codes 0 and 63 (own row; 15 us holds at these three corners and fails at ss MOS, 3.6 V and 125 C) | 11.65 us | 14.35 us | 11.12 us | 15 us | enable |
| Collector peak while waking (own row) | 1.317 V | 1.330 V | 1.289 V | 1.5 V | enable |
| Largest voltage across an hv device pair, powered down and woken (own row) | 2.88 V | 2.67 V | 3.23 V | 3.3 V | enable |

The figures hold at the three corners and in the sequences that the benches run. Two cases
outside them miss the project's own rows. With VDDD rising together with VDD, within about 1 us to
3.6 V and VCC late, an hv pair passes 3.3 V for a few hundred nanoseconds, so bring VDDD up before
VDD. At ss MOS, 3.6 V and 125 C the wake to code 63 takes longer than 15 us. Both were seen in
runs outside the benches (doc/datasheet.rst, Start-up and Power-down and wake).

The mismatch figures come from the 30 fixed-seed samples of `signoff run signoff/servo.toml`, and
every sample gives a value at every corner. The logic's self-checking bench and reset test
(`logic`) print 0 failures and 0 unknown outputs, and the flow (`flow`) routes servo_ctrl with no
violation and a worst slack of 0.166 ns (hold, fast corner), with setup slack of 4.28 ns at slow.
The accuracy row with mismatch is out of reach with the kit's HBT mismatch model
(doc/failures.rst, and each of its three attempts in doc/attempts/). signoff/pending lists every
open item with its reason. That CI run took 11.1 minutes on 8 cores, against 17.9 minutes for
504f7e7.

The drawn DAC moved the static error up by 0.37 to 0.53 % at the three corners, because its LSB is
0.3 IREF against the code law's 19/63, which takes 0.5 % off code 63. The clock-stop, start-up and
whole-circuit error rows move with it, and line and drift improved. doc/datasheet.rst lists every
figure that moved, with its cause.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with d_cosim and Icarus Verilog's
libvvp, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under $FLOW_HOME with its
ihp-sg13g2 platform, jq, Python 3 with its venv module (`make signoff` installs numpy, scipy,
matplotlib and pytest from requirements.txt), and `signoff`, the project's sign-off tool.
`signoff` judges the benches against the specification's table in signoff/servo.limits.toml
and prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the whole circuit at typical, with the synthesised logic co-simulated. This builds the logic
and both layouts first:

    make step

Run the tests as CI does. This sets up its own Python environment in build/venv from
requirements.txt, builds the logic and both layouts from source, compares the generated
includes, runs the project's own tests, signs off the drawn core, the drawn DAC and the IP, and
lists the open items:

    make signoff

It runs `make check`, then `signoff run` on signoff/core.toml, signoff/dac.toml and
signoff/servo.toml with build/venv/bin first on PATH. .ci/run installs the system packages
that CI needs and runs the same steps.

## Documents

- doc/datasheet.rst: the datasheet, with its plots drawn by doc/plots.py (`make datasheet`).
- doc/design_review.rst: the review cases, their fixes and the runs that cover them.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/crossings.rst: each block's shortest bench at the crossings of the ranges (`make crossings`).
- doc/emitter_path.rst: setting R_ER for the LNA's emitter path, and the sweep that measures the error against it (`make emitter-sweep`).
- flow/README.md: the OpenROAD flow of servo_ctrl and its constraints.
- `make model-records` runs the Python model's long records (64 codes with 200 mismatch samples at
  each corner, and the bias noise from 100 MHz to 6 GHz) into build/model.
