# servo_ctrl place and route

The control logic servo_ctrl (rtl/servo_ctrl.sv) is taken through the stock OpenROAD flow,
OpenROAD-flow-scripts under $FLOW_HOME, on the IHP SG13G2 standard cells. The flow synthesises the
RTL with its SystemVerilog front end, places it on a 100.8 x 102.06 um die, builds the clock tree,
and repairs and routes it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. The bench
then times the routed layout at both corners and counts the violations that the flow reports.

## Running the flow

From the project's root, run

    sh flow/run.sh

or let sign-off run it as the bench "flow":

    signoff sim signoff/servo.toml flow --corner tt

The flow writes into $SIGNOFF_DIR, or into build/flow when you run the script by hand, and each run
starts afresh. It takes about 3 minutes on one thread. You need FLOW_HOME and PDK_ROOT set, and
make, openroad and jq on the path.

## Output

The script prints each stage as it starts, the worst setup and hold slack at each corner, and the
violations by kind. It ends with two figures.

| Figure | Meaning |
|---|---|
| slack_min_ns | Worst setup or hold slack of the routed layout over both corners, with the SPEF of the flow and a 5 % derate |
| violations | Routing DRC and antenna violations, slew, capacitance and fanout limits broken, and setup and hold violations of the flow's final report |

Each corner is timed in its own OpenROAD session with only its Liberty loaded. The script exits
non-zero when a stage fails, when a figure can't be read, or when a corner has no constrained path.

## Constraints

| Item | Value |
|---|---|
| clk | 50 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Derate | 0.95 early and 1.05 late, on cells and nets |
| code[5:0] | Arrives 1 to 10 ns after the rising edge, driven by sg13g2_buf_4 |
| rst_n | At most 10 ns from the pin to every register, with no removal check |
| en | At most 10 ns from the pin to the outputs, which it reaches through gates alone |
| dac[5:0], dac_n[5:0] | Settle 5 ns before the next rising edge, into 5 fF |
| Hold margin of the repair | 0.1 ns |

## Clock gate

The flow builds the clock gate from the kit's clock-gating cell sg13g2_lgcp_1 (config.mk defines
KIT_CLOCK_GATE), which the timer checks as a gate on the clock. The co-simulated gate netlist and
the RTL benches keep the equivalent latch and AND, because the cell's Liberty gives Yosys no
function to simulate.

## Results

Run: the flow bench of the clean-clone CI run of 6b1acbf (`signoff run signoff/servo.toml`), on the
routed layout.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 4.279 ns | 0.469 ns |
| fast | 4.699 ns | 0.166 ns |

The routed layout has no violation. The setup slack at slow is 4.28 ns against 9.05 ns before the
en input was added; that run's slack logs give no path, so which path sets it was not read. Before
en, the worst setup path was the 10 ns bound on rst_n and the worst hold path a DAC code
register's feedback through the stepping logic.
