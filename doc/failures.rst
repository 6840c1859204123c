Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the schematic at the
typical corner unless an entry says otherwise.

Operating point of the whole servo
----------------------------------

The first ``dc`` run stalled in its first operating point. Dynamic and true gmin stepping and
source stepping all failed, and the kit's HBT reported a NaN at its temperature limiter, so
ngspice fell back to a transient operating point for each of the 64 codes.

Cause: the self-heating node of every npn13G2 starts at 0 K of rise, and the stepping
algorithms drive the HBTs through points where the thermal network returns NaN.

Fix: every bench that needs an operating point includes ``bench/servo_nodeset.spice``, which
gives node guesses (the thermal nodes among them) taken from the end of a ``ramp`` run. The
``dc`` bench walks all 64 codes in one ``dc`` sweep of a code source, so each point starts from
the one before. The ``step`` bench starts from a dead circuit with VDD ramping over its first
microsecond, so its first point needs no guesses. Self-heating stays on in every bench.

LNA current spike at release of the start-up hold
-------------------------------------------------

With VDD ramping in 1 us at code 0, the LNA current jumped to 2.6 mA about 0.2 us after the
hold released, ten times the code's 0.25 mA, before the DAC current had even started. In the
10 us ``ramp`` run at code 63 the same spike reached 6.6 mA. In the whole-circuit ``step`` run
the replica then saturated and ngspice stopped with a time step too small at 1.21 us.

Cause: the hold grounded both the OTA output and its first-stage output STAGE1. On release,
M6 pulled the output up while M2 was still off, and C_c carried STAGE1 up with it, so the
output stopped only where M2 caught it, near 0.83 V, which is above the code-0 base level.
C_f from the still-idle replica collector to its base then coupled the base rise back into the
OTA input.

Fix: the hold now sets STAGE1 to the gate voltage of a small diode at twice M2's current
density instead of grounding it. On release M2 sinks more than M6 can source, so the output
stays low and rises only as fast as the input stage integrates the collector error. With the
1 us ramp the LNA current then stays below 1 uA until the soft start, and code 63 rises to
5.27 mA (5% over) before settling (scratch runs of the ``ramp`` deck with a 1 us ramp).

VCC current into the VDD well at power-up
-----------------------------------------

With VDD at 0 and VCC at 1.2 V, 4.2 uA flowed from VCC through the limiter's offset resistor
into the drain of its PMOS feed, whose well is tied to VDD. ``ramp_order`` printed 7.8 uA of
VCC current into the IP while VDD was below VCC.

Cause: the offset resistor returns to VCC, and nothing stood between it and the PMOS drain.

Fix: an NMOS gated from VDD sits between the PMOS drain and the resistor. It is off while VDD
is below VCC. The remaining current in ``ramp_order`` flows from VCC through the collector tie
into the replica and the limiter's clamp pair to ground, not into a well.

Collector above 1.5 V during the soft start
-------------------------------------------

After the release fix, the 10 us supply ramp at code 63 drove the replica collector to 1.53 V
(scratch run of the ``ramp`` deck).

Cause: the OTA output now waits low until the DAC current arrives, so the base rises about
0.25 V while the replica is still off. C_f couples that rise into the collector, which only the
limiter's clamp can answer, and its 1 uA tail pulled the 1.5 pF limiter gate down at only
0.7 V/us.

Fix: the clamp tail is 4 uA and C_COL is 4 pF, which leaves a fifth of the base step on the
collector. The same scratch run then peaked at 1.417 V with the LNA current 2.4% over its
final value. A lower clamp reference was tried as well and pulled the gate down in normal
operation at code 63, so it was dropped.

Limiter relaxation cycle at light collector load
------------------------------------------------

With the replica off and the collector loaded by 35 nA, the limiter gate swings between 1.36
and 1.9 V and the collector between 1.25 and 1.35 V, with a period of about 15 us (scratch
transient of ``limiter_load`` at typical with a fixed load). The dc form of ``limiter_load``
could not converge below about 100 nA for the same reason.

Cause: the clamp pair and the limiter form a loop through two slow integrators, the 1.5 pF
limiter gate and the 4 pF collector, and at a light load the limiter's g_m gives no damping.
The clamp then acts as a bang-bang regulator. A wider XCLAMPOFF, which keeps the gate
precharge off while the clamp acts, did not remove it, because the precharge is not part of
the cycle.

Status: open. The collector stays under 1.37 V over the load sweep at -40, 27 and 125 C, so the
specification's collector limit holds, and the cycle ends as soon as the replica conducts.
``limiter_load`` now sweeps the load in a transient. The cycle is listed in signoff/pending
until the clamp loop is damped.

Whole-circuit run stops at clock edges
--------------------------------------

The ``step`` run stopped with "time step too small" at clock edges (1.21, 1.36, 9.11 and
9.24 us in successive runs), naming the replica, IREF, VDD or CLK. The logic alone, with the
same sources and the kit's cells at transistor level, stopped the same way at 5.31 us, so the
logic cells are the cause and the analog blocks are not.

Runs of the logic alone over 30 clock cycles (scratch decks, typical corner) showed:

- Every input fed through a resistor (50 ohm or 1 kohm, with or without 50 fF) or through a kit
  buffer, with gear integration at a relative tolerance of 1e-4 or 1e-3, or with the
  trapezoidal rule at 1e-3, stopped at an edge within the first 10 us.
- Inputs driven straight from their sources with gear at 1e-4 ran, at about 90 time points
  and 5.7 s of CPU a clock cycle, which makes the 27 us run last over an hour.
- Inputs driven straight from their sources with the trapezoidal rule at 1e-3 ran at about
  40 time points and 2.6 s a cycle.

The whole circuit with the inputs driven straight from their sources, the trapezoidal rule at
1e-3 and the HBTs without self-heating still stopped at a clock edge, at 5.11 us in the
replica. The same run with the HBTs' self-heating off and the inputs through resistors
stopped at 9.24 us.

Fix: the whole-circuit run co-simulates the logic. Yosys maps ``rtl/servo_ctrl.sv`` onto the
kit's cells and writes the functional gate-level netlist from the kit's Liberty, Icarus compiles it
(``make logic``), and ngspice runs it through ``d_cosim``. Only the switch drivers
(``netlist/drivers.spice``) stay at transistor level, so no kit flip-flop at transistor level enters
the run. The ``step`` deck kept its drivers (50 ohm on CLK, 1 kohm on RST_N and CODE), gear
integration at 1e-4 and self-heating, and ran through its 27 us at typical in about 6 minutes of
CPU (``signoff sim signoff/servo.toml step --corner tt``).

Both switches of a pair off at a code step
------------------------------------------

The first drive registered each bit and its complement on the same clock edge. A co-simulated
run at the slow corner (ss, -40 C, VDDD 1.08 V) stopped at a switch-gate node at 9.36 us (case C3
of the design review). There both gates of a changing pair pass mid-swing together, where V_SG is
near 0.7 V against a threshold near 0.9 V, so both switches are off at once and the cascode drain
is stranded. A fixed skew between the two lines helps in one direction and hurts in the other, and a
co-simulated register has no delay at all.

Fix: each bit has a rising-edge register and a falling-edge copy of it. The dump gate is their AND
and the output gate their NOR, so the line that turns a switch on moves at the rising edge and the
line that turns the other switch off moves at the next falling edge, 25 ns later, in both
directions. The ``drivers`` bench shows the lower line of each pair at every time point of a ramp
from code 0 to 63 and back.
