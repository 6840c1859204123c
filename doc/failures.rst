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

The guesses worked at typical only, and the next entry replaces this fix.

Operating point at the slow and fast corners
---------------------------------------------

With the node guesses taken at typical, code 63, the dc, supply, drift, loop and noise benches
found no operating point at the slow and fast corners. Each run ended in 'The temperature
limiting function received NaN' and 'Transient op failed, timestep too small'. In the CI run of
the first circuit, 61 of the 90 dc runs with mismatch gave no value.

Scratch runs of the slow dc deck showed three causes:

- The thermal-node guesses (2.65 to 2.72 K, the code-63 rise at typical) started the HBTs far
  from their code-0 temperature, and the first Newton step returned NaN. Without them the same
  deck reached its point at slow through the transient operating point, in 13 s.
- The first Newton step from zero met a singular matrix at a node of the R_BR chain. A 1 Tohm
  shunt on every node (``.option rshunt=1e12``) let the dc bench reach its point at slow, which
  it did not in 14 minutes without it. At 1 pA per volt the shunt is far below the junction
  leakage of the devices.
- The first limiter had more than one DC state at typical. Without guesses, the loop bench at
  typical found a state with a 0.55 MHz crossover and 118 degrees at code 63, not the running
  servo, and the dc bench found none. With the rebuilt limiter the same benches found the running
  servo at every corner.

Fix: the benches keep no node guesses and no bound on the transient operating point, and carry
the shunt. Self-heating stays on. With the rebuilt limiter, dc, supply, drift, loop and noise
reach their points at tt, slow and fast, and all 30 typical mismatch samples of dc do.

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

Status: fixed by the rebuilt limiter in the next entry.

Limiter rebuilt for every corner
--------------------------------

At the fast corner the first limiter passed about 3 uA after release, DACOUT sat at 2.56 V and
the LNA ran at 30 to 110 uA whatever the code (``ramp`` and ``limiter_block`` at fast). Its gate
was fed by 0.1 uA, its clamp and precharge switches were biased at 0.2 uA, and its hold line was
pulled toward VDD. All three broke requirements of the plan: bias below 1 uA where sg13_hv
leakage at 125 C reaches it, a clamp loop that relaxed at light load, and hold-switch gates at
full VDD with VCC late. The first limiter was replaced before the failing node was isolated in a
run, so the cause is known only as far as the requirement it broke.

Fix: the limiter was rebuilt (``netlist/limiter.spice``). Its gate top is a diode to VCC, the
gate is fed by a 1 uA PMOS mirror that carries 10 uA while it precharges the 10 pF gate capacitor
to 0.5 V short of the limiter's onset, and a pair pauses the gate ramp while the collector lags
50 mV above VCC. The clamp pair takes 3 uA, and a 250 kohm return from the collector to VCC
loads the collector only while the clamp holds it above VCC. HOLD is clamped by three diodes
instead of being pulled to VDD, and while held the DAC current goes to ground through an NMOS.
Every bias is 1 uA or more.

With it, ``ramp`` at fast starts with a 0.16 % error and a 1.34 V collector peak, and
``limiter_load`` printed a collector peak-to-peak of 0 mV at every fixed load from 10 nA to
200 uA at -40, 27 and 125 C, at each of tt, slow and fast, with the highest collector at 1.34 V.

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

Simulator options
-----------------

Gear integration at a relative tolerance of 1e-4 ran the whole-circuit step bench through at
the typical, slow and fast corners (5.9 minutes of CPU at typical). A relative tolerance of 1e-3
at typical took 3.0 minutes and gave the same currents within 0.01 %, but moved settle_max_us
from 2.90 to 3.23 us, a third of the margin to the 5 us limit, so 1e-4 stays. ``make step``
therefore takes about 6 minutes, not the 2 minutes planned.

With the cascoded OTA and the diode-tied dump the step run took 475 s of CPU at typical in a full
run. Its first 15 us, before the clock starts, take about 30 s, and the clocked part costs about
17 s a microsecond. A maximum time step of 50 ns instead of 20 ns, and clock edges of 2 ns instead
of 1 ns, left the first 22 us at 181 and 175 s against 169 s (scratch copies of the deck at
typical), so neither was kept. The KLU solver, which made the slow dc sweep converge from code
to code, stopped the ``step`` run at tt with a time step too small at 15.011 us, the first clock
edge (``signoff sim`` with ``klu`` added to the options, scratch configuration), so it was not kept.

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

The first drivers had one output stage for every bit. At the fast corner the charge that the 32
switches of bit 5 couple back into a low line lifted it to 11 % of VDDD. The output stages now
grow with the switch count (4 times wider for bits 4 and 5, twice for bit 3), and the lower line
stays under 4.5 % of VDDD at fast and at every crossing.

Two code steps on one clock edge
--------------------------------

The co-simulation's input bridges passed X for an input between 0.4 and 0.6 VDDD. A clock edge
that a time step landed inside then reached Icarus as 0, X, 1, which Verilog counts as two rising
edges, so the logic stepped one to two codes a clock (case D1 of the design review). The
whole-circuit run ramped 48 codes in about 1.5 us instead of 2.4 us and printed 2.87 us of settling at typical and 3.38 us at slow
(CI run of c98f579), where the logic as designed settles later.

Fix: each input bridge has one threshold, in_low = in_high = VDDD/2. The ``step`` bench now reads
the DAC code from the switch lines and prints the clocks that each 48-code ramp took, with own
rows at 47.5 to 48.5 clocks. A scratch copy of the previous circuit with one threshold took 48.0
clocks each way and settled in 3.74 us at typical (``signoff sim signoff/servo.toml step
--corner tt``), against 2.87 us before.

Current lost to the dump at every code step
-------------------------------------------

The drive of the first revision held both switches of a changing bit on from the rising clock
edge to the falling one, 25 ns, and during that time the bit's current went partly to the dump.
At the major carries of a ramp the LNA current fell well below its running peak. The ``step``
bench's measure of the largest fall below the running peak during a rising ramp gave 5.61 LSB
(0.42 mA, at the 31 to 32 step) and 1.11 LSB of rise during the falling ramp, at typical, on a
scratch copy of that circuit with one-threshold bridges.

With the clock stopped high just after the 31 to 32 edge of an 8 to 56 ramp, every changing bit
stayed in its overlap, because the overlap ended only at the next falling clock edge. The LNA
then held 1.06 mA for 20 us where code 31 or 32 wants 2.59 or 2.66 mA (-59 %, case D2 of the
design review). This run was not repeated here.

Fix: the logic keeps one rising-edge register a bit and drives D = bit and DB = not bit. Each
driver is a NOR of its input and an RC-delayed copy of it (an rppd into a cap_cmim), so its line
falls at once and rises about 1 ns later. A switch then turns on before its partner turns off in
both directions, and the overlap ends by itself whatever the clock does. The ``drivers`` bench
prints 0.72 to 1.38 ns of overlap over tt, slow and fast. At typical the ``step`` bench gives
0.002 LSB of fall in the rising ramps and 0.005 LSB of rise in the falling one, and the new
``clock_stop`` bench holds the current at the code on the switch lines within 0.2 %
(``signoff sim signoff/servo.toml clock_stop --corner tt``).

Replica-to-LNA ratio under mismatch
-----------------------------------

The accuracy_mismatch row (mean plus 3 sigma within 6 % over 30 samples) is out of reach with
the kit's npn13G2 mismatch model, which draws each instance's area with a 10 % sigma whatever its
Nx is. The ratio's sigma is then 10 % x sqrt(1/N + 1/(25 N)) for N replica units and 25 N LNA
units. Three attempts were measured with a bench that holds both collectors at VCC, drives BIAS
from a voltage, returns LNA_E through 0.15 ohm, and compares the LNA current with 25 times the
replica's at 10 uA and 200 uA in the replica. Each used 30 fixed-seed samples at the typical
corner, on the schematic, in doc/attempts/core_mismatch.toml, kept outside signoff/ so that CI
does not run it. doc/attempts/ records each attempt with its change, the command that ran it and
what it printed, from a rerun on 400f4b4, which gave the figures below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reason
     - Mean
     - Sigma
     - Mean and 3 sigma
     - Worst sample
   * - N = 1, as drawn
     - the record of the design as it stands
     - +3.65 %
     - 10.13 %
     - +34.0 % and -26.7 %
     - +21.3 %
   * - N = 4, 4 replica and 100 LNA units, each a separate instance
     - more independent draws are the only lever that the model leaves
     - +0.15 %
     - 4.46 %
     - +13.5 % and -13.2 %
     - +10.4 %
   * - N = 1 with Nx = 4 on every unit
     - a larger emitter is the usual way to improve matching, and tests whether the draw
       ignores Nx
     - +3.64 %
     - 10.11 %
     - +34.0 % and -26.7 %
     - +21.3 %

With N = 4 the summed replica current is still set by the DAC, so the shared R_BR and R_ER keep
their values. The measured sigmas follow 10.2 %/sqrt(N) within the 13 % uncertainty of a
30-sample estimate, and Nx changes nothing, as the model says. The 10 uA point sets the figure,
because at 200 uA the 38 mV of base-current drop in R_F and R_BL degenerates the array and the
spread falls to about 0.6 times. Meeting 6 % at mean plus 3 sigma needs N of 26 or more, that is
650 LNA units carrying 7.7 uA each at full scale, far below the current density at which an
npn13G2 serves as an LNA device. The core stays at N = 1, and the row is
listed in ``signoff/pending`` with the best figure, 13.5 % at N = 4.

Held OTA output and DAC output near ground at 3.6 V
---------------------------------------------------

With VCC held at 0 for 20 us at the fast corner (VDD 3.6 V, code 63), ``order`` printed 3.59 V
from drain to source across the OTA's output PMOS M6 and 3.49 V from drain to well across the
DAC's offset cascode, over the 3.3 V rating of sg13_hv devices. ``make crossings`` showed M6 at
3.48 V in the supply ramp at the slow corner at 3.6 V and 3.41 V at ff with wcs passives.

Cause: the hold grounded the OTA output through MH1, and M2, its gate preset to twice the current
density of M6, pulled the same way. The limiter's dump held DACOUT at 0.1 V. After a late VCC the
OTA also pulled its output to ground by itself for about a microsecond, because the replica
collector still lagged VCC through its 250 kohm return when the hold ended (debug copy of
``order`` at fast: 0.08 V at 21.5 us).

First attempt: MH1 returned through 8 kohm, to hold the output at 0.5 V on the M6 current. M2
still sank more than M6 and pinned the output at 34 mV, and ``order`` at slow then failed to start
within 22 us of VCC (98 % error at the end of the run).

Second attempt: an M6 cascode alone, with the old hold. The hv figures were met, but ``order`` at
slow still ended 98.8 % low, because the output waited at ground and had to integrate up from
there after the late VCC.

Fix: M6 has a cascode (M6C in its own well, biased like the DAC's cascodes), which takes the rest
of VDD whatever the output does. The hold closes the second stage on itself instead of grounding
it, so the output waits at the V_GS of M2 at the M6 current and leaves the hold without a step.
While held, the limiter's dump is tied as a diode, which keeps DACOUT at 0.56 V or more. ``order``
then prints 2.75, 2.67 and 3.19 V at tt, slow and fast, and its late-VCC current ends within
0.32, 0.58 and 0.15 % of code 63. ``step`` at slow reaches its code-0 current 8 us after VDD
instead of 11 us.

A first form of the dump put a diode under the dump switch's source. Once released, the node
between them floated on sub-femtoampere leakage, and the step run's first 22 us took 300 s of
CPU at typical instead of 129 s. With the dump switch itself tied as a diode while held, and its
gate held at ground by a 1 uA sink once released, the same run took 153 s. The late instance of
``order`` now ramps VDD in its first microsecond, because the operating point of the held state
with VDD already up failed at typical with either form.

The ``ota_block`` bench, whose collector is an ideal current source, finds no operating point for
its open-loop sweep at ss with bcs passives with either change (gmin and source stepping fail,
and the transient operating point lands off the servo's point). The whole servo's ``loop`` at the
same crossing converges and prints 58.4 degrees. Two more attempts on a scratch copy of that run
at ss_bcs: with gmin stepped by 100 the open-loop sweep at code 63 still started from a point off
the servo's (-46 dB of gain against 97 dB at code 0), and with the KLU solver no operating point
was found at all. The bench holds the replica collector with an ideal 200 uA source and closes the
loop at DC through 1 Gohm only, and no warm start can reach the ``ac`` analysis, which always
solves its operating point from zero; the bench stays as it is and the whole servo's ``loop``
carries the margin at that crossing.

Slow dc runs and mismatch sample 24
-----------------------------------

In a full local ``signoff run signoff/servo.toml`` a dc run took 8 s at tt and at fast but 319 to
1008 s at slow, so the 31 slow runs set the length of CI. ngspice's Newton iteration fails at
every point of the code sweep at the slow corner and each point is rescued by dynamic gmin
stepping. Scratch copies of the slow run over four codes showed the same with the HBTs'
self-heating off, with rshunt at 1e10, with gmin at 1e-15 or 1e-10, with vntol at 1e-5, with
reltol at 1e-3 and with itl2 at 1000. It happens at -20 and -40 C and not at 0 or 27 C, and it
happens as well for a step of 0.1 in the code source that changes no switch gate, so it is not
the size of the step. With gminsteps at 3 or 20 the same four codes ended at a different
solution (10.5 % error against 0.29 %), so the default stepping is kept.

A second look, on scratch copies of the slow deck (``build/dbg``, not kept), narrowed it down:

- Sweeping a source that is connected to nothing fails in the same way at every point, so the
  continuation fails from the exact solution of the same circuit, not from a poor first guess.
- Setting the device temperature by instance: the MOS devices 67 K warmer changed nothing, the
  active HBTs (replica and LNA units) 40 K warmer, that is at 0 C, removed every failure and kept
  the current within 0.05 %, and 20 K warmer did not. The grounded dummy HBTs play no part.
- The kit's HBT model, under ngspice's VBIC, is where it starts. With the replica and LNA units
  on a Gummel-Poon model of similar saturation current, gain and resistances, the sweep at -40 C
  went from code to code with no rescue. With the kit's VBIC parameters unchanged but its
  nominal temperature set to -40 C, so that nothing is mapped to temperature, it did as well,
  also with the saturation currents scaled to their -40 C values. The failure needs the model's
  mapping of its parameters from 27 C down to -20 C or below.
- No single VBIC term of the active HBTs is the cause: a copy of the kit's model without
  self-heating, without avalanche, without quasi-saturation, without the parasitic transistor,
  without high injection, without Early voltages, or with near-zero base, emitter or collector
  resistances failed in the same way. Plain resistors in place of every rppd and rsil, and
  reltol 1e-3, vntol 1e-4 and abstol up to 1e-8, failed as well.
- The KLU solver made most continuation steps converge (codes 0 to 10 in 24 s), but at code 11
  every fallback failed and the run stopped, after near-singular pivots at RBASE, LNA_E and the
  rppd contact nodes, so it cannot stand in for the default solver. With KLU the ``step`` run at
  tt stopped with a time step too small at 15.011 us, at the first clock edge.
- Dynamic gmin stepping starts each rescued point from zero. Its factor sets how many gmin
  steps that takes: 100 instead of 10 brought eight codes from 50 to 22 s and the whole slow
  sweep without mismatch from 635 to 318 s of CPU, with the worst error unchanged (0.579976 and
  0.579977 %), and it solved mismatch sample 24 at tt and slow (18.90 and 18.54 % worst error).

The factor of 100 was then run in CI (.ci/run on a clean clone of 71336b4) and dropped. The 30
slow mismatch runs took 186 to 844 s against 160 to 1008 s with the factor of 10, so CI was no
shorter, and slow sample 14 left the servo's solution in its sweep (a smallest step of -9.04 LSB,
against 0.79 LSB or more in every sample before), so the slow corner's mean plus 3 sigma was
52.5 % against 28.9 %. The dc bench keeps the default
stepping. An iteration limit of 30 for each dc point instead of 50 (itl2) was tried on the 31
slow runs as well: 14 of them that finished took 159 to 525 s against 224 to 851 s with the
default, 1.5 times less in sum, with the nominal run and sample 13 unchanged (0.579976 % and
7.6707 %). It shortens gmin stepping's path too, as the factor of 100 did, so a sample can land
on another solution as sample 14 did there; with no default run of every sample at hand to
compare, and CI still over 30 minutes with it, it was not kept.

Skipping Newton's attempt from the junction guesses before gmin stepping (``.option noopiter``)
looked safe, because gmin stepping starts from zero whatever that attempt leaves, and every tt
and fast run of the CI run of c98f579 needed gmin stepping at its first code. On the 31 slow runs
it took 6309 s against 8039 s for the 23 that finished, and 22 of them gave the worst error of
that CI run to six digits and its smallest step within 5e-5 LSB, but slow sample 18 left the
servo's solution (56.7 % and -2.48 LSB against 2.11 % and 0.96 LSB). So the dc equations with the
kit's HBTs at -40 C have another solution near some codes of some samples, and a change of the
stepping path can reach it, as the gmin factor of 100 did for sample 14; it was not kept. Sample
18 left the servo at code 3 (-56.7 % against -1.81 %). A transient of the same slow run at code 3
(seed 18, VDD ramped from 0 over 10 us, 60 us in all, scratch copy of the dc deck) settled at
-1.813 %, the servo's solution, so the circuit did not start into the other solution there. The
other solution of sample 14, and other codes and samples, were not run in transient.

These runs put the cause in the kit's VBIC parameters mapped below -20 C. That conclusion was
wrong, as the reduction below shows.

With the default stepping, mismatch sample 24 gives no value at tt and at slow: at tt no
operating point was found for the first code, and at slow the sweep stopped at code 35, both
times naming x57, a dummy unit of the drawn core with all four terminals grounded. A scratch copy
of the tt run converged in a plain ``op`` but not at the first point of the sweep, and the
transient fallback with a 10 us supply ramp landed on a wrong state (100 % error). Netlists that
add or remove devices draw other mismatch values for the same seed, so they cannot show whether a
change of the circuit would cure it. The two runs are listed under accuracy_mismatch in
signoff/pending. The slow corner's sample 13,
which lost the servo in the CI run of ef854c1, gave 7.67 % and a smallest step of 0.90 LSB with
the present circuit.

Cause found: both gates of a pair moved in one Newton step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply, not the temperature, sets the failure. At typical (27 C, where nothing is mapped to
temperature) the dc sweep took 359 s of CPU at 2.7 V with gmin stepping at all 64 codes, against
7.3 s at 3.3 V, and the slow corner took 753 s. Reduced scratch decks at typical, codes 8 to 16,
showed:

- The whole servo at 2.7 V holds its continuation for a sweep of a source connected to nothing
  and for steps of 0.1 code that change no gate, and fails at every whole code step (40 s for
  9 points, 9 rescued). At 3.1 V it still fails.
- The limiter, the core, and the DAC with its output held by a source each hold on their own at
  2.7 V. An ideal code current in place of the DAC holds over all 64 codes (1 and 3 rescues at
  tt and slow, counting the first point).
- The DAC alone into 100 ohm fails 15 of 64 codes at 2.7 V and 1 at 3.3 V. With linear
  switches, or without the cascodes, it fails none. Any single bit alone fails none.

When a bit leaves the dump, the bench raised its dump gate and lowered its output gate in the same
step. Newton's first iterate, linearised about the conducting dump switch, carries the pair's
common node up with the gate: a small-signal solve at the old point in the whole servo, code 10 to
11, put it at 2.48 V against a cascode source at 2.05 V at 2.7 V (2.64 V at 3.3 V). Above its
source the cascode conducts backwards, and Newton seldom returns within its iteration limit.
Typical's 27 C run, where no VBIC parameter is mapped, fails the same way, so the HBT model was
not the cause. The first iterate is very sensitive to small changes (the DAC alone at 3.3 V with
its cascode gate 0.26 V lower failed 38 of 64 codes), which is why the earlier temperature and
model swaps seemed to point at the HBTs.

The circuit sits on no decision threshold at 2.7 V. With VDD swept both ways on the limiter alone,
the hold releases at 2.225, 2.34 and 2.07 V at tt, slow and fast, and holds again at 2.06, 2.18
and 1.89 V. The nearest edge is the headroom replica's tail, which leaves saturation at 2.655 V at
slow, 45 mV below the lowest supply. It is not a decision point, because the release needs 83 % of
the tail current, which is reached only at 2.525 V.

Fix: the dc bench steps the code in halves and drives each changing pair make-before-break, as the
drivers do. At each half code both switches of a changing pair conduct, and only the whole codes
enter the figures and the datasheet's curve. The slow sweep takes 13 s of CPU (4 rescues), typical
at 2.7 V 5.6 s, ff at 125 C and 2.7 V 13 s, and typical and fast 7 and 11 s. The figures move by
solver tolerance only (slow worst error 0.57998 against 0.58006 %, reference at reltol 1e-6
0.58002 %). The 30 slow mismatch samples took 264 s in all, every one on the servo's solution,
with samples 13 and 18 as in CI before. Sample 24 now gives a value at tt and slow (18.90 and
18.54 %, the values that the gmin factor of 100 reached), through a different solver path and not
by anything designed for it.

Attempts that did not mend it:

- The cascode wells tied to their own sources. The DAC alone into 1 kohm went from 42 to 2
  rescues at 2.7 V, but the whole servo at typical and 2.7 V still rescued 9 of 9 codes, because
  without body effect the cascode source fell to 1.77 V, further below the first iterate.
- An ideal cascode gate at VDD - 1.5 V or VDD - 2.0 V instead of the weak diode. The whole servo
  still rescued every code. No cascode bias that keeps the source device saturated at 2.7 V puts
  the source above 2.48 V.
- Solver settings on the DAC alone into 100 ohm (15 of 64 rescued): KLU 14, pivrel 0.1 12,
  reltol 1e-3 12, vntol 1e-4 14, abstol 1e-10 15, itl2 500 7. None moves where the first iterate
  lands.
- The gates ramped over the upper half of each code in 0.1-code steps. It left no rescue on the
  DAC alone, but takes ten points a code where make-before-break at half codes takes two.
- The fixed deck at reltol 1e-6, as a check only. At slow, code 27 fell back to the transient
  operating point and lost the servo (67.4 %). It does not happen at the bench's 1e-4, but a point
  that still falls back can land on the other solution of the dc equations.


Undershoot after the 56 to 8 step
---------------------------------

The LNA current undershoots its final value by 12.9 % after the 56 to 8 step and overshoots by
4.0 % after 8 to 56 at typical, against the 5 % of the two stretch rows (``step``, logic
co-simulated). The servo is a type-2 loop, two integrators with the PI zero, so it follows the
code ramp with no steady error but overshoots where the ramp stops, and the LNA current, an
exponential of the base voltage, turns the same base-voltage overshoot into a larger relative
error at code 8 than at code 56. Three attempts at typical, scratch copies of the circuit
(``signoff sim signoff/servo.toml loop step --corner tt``):

- C_F from 5 to 20 pF, to slow the LNA's base filter toward the replica's. The undershoot grew to
  14.2 % and the overshoot to 4.3 %, and the phase margin at code 0 fell from 58.9 to 53.0 degrees,
  because C_F loads the OTA output inside the loop. The LNA running ahead of the replica does not set
  the undershoot.
- C_f from 1 to 0.6 pF, which raises the crossover to 1.47 and 1.78 MHz at codes 0 and 63 (1.03
  and 1.12 MHz before). The undershoot fell to 9.0 % and the overshoot to 2.6 %, with 58.1 degrees
  of margin, the best figure. C_f of 0.6 pF is the plan's least value for the collector's excursion
  during a ramp at 125 C.
- C_f at 0.6 pF with C_c from 18 to 30 pF and R_z from 31 to 18.6 kohm, which keeps the crossover
  (0.91 and 1.08 MHz) and the zero. The undershoot was 12.5 %, as before, so the crossover and not
  the replica's base time constant sets it.

The undershoot falls with the crossover, and 5 % would need a crossover of about 2.5 to 3 MHz.
The replica's own Miller loop, 11 MHz at code 0 and 125 C, must stay five times above the
crossover, which caps it near 2.2 MHz. The loop is left as it was signed off, because no binding
row needs a change, and the stretch row step_undershoot stays missed with 9.0 % as its best
figure.


DAC simulated finger by finger
------------------------------

The drawn DAC's 209 unit fingers, 32 cascode and switch fingers, 4 bias devices and 4 dummies
come out of Magic as 249 MOS devices, one a finger. With that netlist in the servo's benches:

- dc at typical, nominal only: the operating point at code 0 failed in dynamic and true gmin
  stepping, source stepping and the transient operating point, and the run was void after 292 s
  of CPU (7 s before).
- dc at slow: the transient operating point rescued code 0, but on another state of the servo, and
  code 0 read 11.4 % high while codes 1 to 63 read -0.5 to -1.2 %.
- step at typical: stopped at the bench's 20-minute limit, 1200 s of CPU against 588 s.

A scratch copy with the new schematic, every unit its own instance, failed the same operating
point, so the parasitics are not the cause. In an operating-point deck at typical (the dc bench's
circuit, one ``op``), the units of the reference alone or of the offset alone as separate instances
converged in 2 s, as did four instances a net. Bit 4 alone, bit 5 alone, or bits 0 to 3, each as
separate instances, failed. With the HBTs' self-heating off (selft=0) the separate units converged
by source stepping in 21 s. None of these options brought the operating point: itl1 of 1000,
gminsteps 100, gminfactor 3, a nodeset on VBP and VCASC, a nodeset of all 345 node voltages of the
converged circuit with four instances a net, KLU (NaN at every node), pivtol 1e-15 with pivrel
1e-2, rshunt 1e9, gmin 1e-14, abstol 1e-10 or 1e-11, reltol 1e-3, chgtol and vntol, trapezoidal
integration. The cause was not isolated. The equations are those of the merged circuit, so the
difference lies in how the solver treats many small identical devices, and the self-heating HBTs
are part of it.

Fix: the servo simulates the DAC from Magic's extraction with each set of identical fingers in
parallel as one device with m (tools/merge_parallel.py, build/layout/dac_merged.spice). Every
wiring capacitance stays. The kit divides the mismatch sigma of such a device by sqrt(m W L),
which is the spread of the set's total current, so the bits keep their mismatch, but the units of
a bit no longer vary against each other. The DAC's own bench gives the same figures from both
netlists (worst code error 0.682218 % at typical from each). The LVS and the DAC's own row use
Magic's netlist finger by finger.


Clock-stop rows at slow with the drawn DAC
------------------------------------------

The first clean-clone CI run with the drawn DAC (68c0fda) missed the own rows clock_stop_high,
clock_stop_low and clock_stop_final at slow, with 1.04, 1.13 and 1.20 % against 1 % (0.41, 0.49
and 0.55 % before). These rows read the held current at codes 32, 44 and 56 against the code law,
so they carry the static error at those codes, and the dc bench gave the same figures (-1.041,
-1.133 and -1.204 %). Two terms had grown it. The drawn LSB of 0.3 IREF puts every code above 0
low, by 0.5 % at code 63. The reference diode's drain sat at its gate, 1.06 V below VDD at slow,
while the cascoded sources' drains sat 0.56 V below it, so every branch carried 0.29 % less than its
share.

Fix: the reference units' drains sit on REFMID under a cascode of their own (XCASREF, as the
offset's), so the reference's drain voltage is that of the sources. dc at slow then gives -0.752,
-0.844 and -0.916 % at codes 32, 44 and 56, and 0.95 % at worst over all codes (1.24 % before),
with the code-0 error at 0.003 % (-0.289 % before). Scratch copies with every net's units merged
(``signoff sim signoff/servo.toml dc --samples 0``, schematic) gave the alternatives. The exact
19:63 ratio, 1323 fingers of 0.32 x 3 um, with the cascoded reference gave -0.28, -0.36 and -0.42 %
at slow, but would more than double the array's area, so the near ratio stays.

The cascode alone broke start-up. In the supply ramp at fast (``signoff sim signoff/servo.toml ramp
--corner fast``), VCASC was not yet there while VDD rose, the cascode stayed off, and the bench's
10 uA sink pulled IREF until 11.2 V stood across the cascode (hv_stress_ramp, 3.3 V limit). A
diode-tied PMOS from REFMID to IREF (XCLAMP) now carries the reference while the cascode is off:
the ramp's hv figure went back to 2.97 V at fast, and REFMID stays within 0.99 V (fast) and 1.17 V
(slow) of IREF through the ramp. In operation the clamp's V_SG is 0.32, 0.50 and 0.10 V at tt, slow
and fast against the 1.04, 1.13 and 0.94 V at which it carries 10 uA (DAC alone, code 0, Magic's
extraction), and the dc figures moved by 2e-4 %. At fast the cascode itself keeps only 0.10 V, so
there the reference's drain sits 33 mV above the sources'. In the ramp IREF starts 1.08 V (fast)
and 1.23 V (slow) below ground while VDD is near zero, because the bench's sink is ideal and the
reference needs a V_SG of about 1 V. The plain diode needed the same V_SG, so it would have done
the same by that reckoning; the previous design's waveform was not read.


Lost operating point at the 31 to 32 carry
------------------------------------------

In the clean-clone CI run of a849b94, fast mismatch sample 30 lost the dc sweep at code 32: the
step from the half code, where all six pairs conduct on both sides, to code 32, where five outputs
and one dump open at once, failed in gmin and source stepping and in the transient operating point
(``trouble with`` an npn13G2 of the core). The row monotonic was then not measured at fast. The
other 89 samples and every nominal run converged. Fix: the dc bench steps in thirds. At the first
third both switches of every changing pair conduct, at the second the bits that turn on open their
dumps, and at the next whole code the bits that turn off open their outputs. The sample then ran
in 8.2 s, and at whole codes the figures are those of the half-code sweep within 5e-5 % (slow
nominal 0.950414 against 0.950464 %, fast sample 29 9.31388 % in both). All 90 samples of
``signoff sim signoff/servo.toml dc`` then gave values, with a smallest step of 0.827 LSB.


Powered-down hv stress at VDD of 3.6 V
--------------------------------------

The first power-down circuit cut every bias current at EN low: an NMOS switch opened the IREF
path, so the reference diode and every mirror on VBP carried leakage only, the limiter held as
with VCC missing, its gate and NBIAS were pulled to ground, and a pull-down held the LNA base
feed at ground. Its currents and times met their rows, but in the ``enable`` bench (``signoff sim
signoff/servo.toml enable --corner fast``, schematic of the OTA, limiter and drivers, extracted core
and DAC) an hv pair reached 3.93 V at the fast corner and 3.35 V at typical, against 3.3 V. Each
cause below was found in that bench's waveforms, and in a steady-state copy of it held at code 63
with EN low (scratch, not committed). Four changes were tried:

1. Cause: the logic goes on stepping while EN is low, with no current in the DAC, and each falling
   switch gate coupled its floating common node down to -0.33 V at fast (xcas3 drain to well
   3.93 V), which also forward-biases the switch wells into the substrate. Fix: while EN is low
   the logic drives both lines of every pair high, so both switches of each pair conduct and no
   line moves however the code steps (rtl/servo_ctrl.sv; servo_ctrl_tb checks it, 32 power-downs,
   the code stepping while down in 26). Typical then gave 3.29 V and fast 3.59 V.
2. Cause: with no current, each PMOS diode rose to within 0.14 to 0.26 V of VDD and each NMOS
   diode fell to 0.2 V, so every PMOS-to-NMOS hand-off of the mirrors held nearly all of VDD:
   3.60 V across XNBIASFEED with NBIAS pulled to ground. Dropping that pull-down gave 3.38 V steady
   (XBIASP, XNBIASFEED, XCASFEED at 3.38 V, the IREF switch at 3.35 V, M6C at 3.36 V).
3. A trickle out of the reference alone, from a 1 nA-class NMOS sink whose gate stood on three
   stacked diodes from OFF, gave 3.37 V steady for 0.78 uA of VDD current at fast. Not kept: the
   NMOS diodes fed by one or two PMOS units still sat at 0.26 V.
4. Fix: a keeper. lv PMOS held off, gate at VDDD and source at OFF, leak 12 nA/um at the fast
   corner and 33 pA/um at typical, as the hv devices' own leakage grows, into the NMOS diodes
   NBIAS and CASCN and into a diode whose mirror draws 0.12 uA out of the reference diode. The
   steady state at fast then gave 3.25 V at worst (XBIASP) for 5.9 uA of VDD current.

The keeper left two transients at the fast corner, both at wake. M6 turned on before CASC, and
M6C's gate, a weak node, rode up with its source, so M6C held 3.56 V with the OTA output still at
ground; XM6P, an own-well PMOS with its gate at ground under M6C, keeps M6C's drain a V_SG above
ground (3.17 V at worst in the same wake). RUN's edge, coupled through the IREF switch's overlap,
lifted IREFDAC from 3.20 to 3.29 V before the switch conducted; a weak pull-up in the RUN buffer
makes the edge about 15 ns long, and IREFDAC stays within 4 mV of 3.20 V.

The clean-clone CI run of f59f4db then missed hv_stress_order at the fast corner, 3.45 V, in the
order bench's case that ramps VDD with EN low. Powered down from a dead start, the trickle took
microseconds to charge the OTA's tail nodes, the limiter's STACK and HOLDTOP, and the DAC's own
bias BIASN, so at the end of the 10 us ramp M5A and M5B held 3.45 V, XTAIL 3.45 V and the DAC's
XBIASM 3.41 V. Followers from VDDD with their gates at OFF hold SA, SB, STACK and HOLDTOP a
threshold under VDDD, which left XBIASM at 3.40 V, inside the drawn DAC. Scratch copies of that
run (order at fast, 41 s each) set the reference trickle: twice the first gave 3.24 V for 10.1 uA
of VDD current with EN low, 1.5 times with NBIAS's leaker halved 3.29 V for 7.3 uA, and 1.8
times with NBIAS's leaker halved 3.24 V for 8.5 uA, which the circuit keeps.

Operating point at VDD of 0 V with the keeper
---------------------------------------------

With the keeper in, the ``enable`` bench at typical found no operating point at its start, VDD at
0 V: dynamic and true gmin stepping, source stepping and the transient operating point all failed,
with 'The temperature limiting function received NaN'. A scratch copy of the steady-state deck
failed the same way with the keeper's devices taken out again, its ports still in, so the keeper
only moved a point that was already close to failing. A 1 Tohm shunt on every node, as the operating-point benches carry, did not help;
100 Gohm did. Fix: the ``enable`` bench carries ``.option rshunt=1e11``, 10 pA per volt. The other
benches that start from VDD at 0 V (step, ramp, order, clock_stop) found their points at tt, slow
and fast with the keeper in, from their full decks stopped after the operating point.

That check stopped at the operating point. In the clean-clone CI run of 2634dba, which added the
followers, step and clock_stop at slow reached their points only through the transient fallback;
clock_stop then stopped at its first time step (1 ns, 'Timestep too small', trouble at the OTA's
output probe) and step passed its 20-minute time-out. A scratch copy of clock_stop at slow failed
the same way and ran with the 1 Tohm shunt, through dynamic gmin stepping, and so did the first
2 us of step at slow (5 s). Fix: step and clock_stop carry ``.option rshunt=1e12`` too, 1 pA per
volt.

LNA current pulse at wake
-------------------------

The ``enable`` record of the clean-clone CI run of 0162ef5 shows the LNA current pulsing at each EN
rising, 0.4 to 0.6 us after EN, for 0.1 to 0.3 us: to 2.94, 5.40 and 0.80 mA at tt, slow and fast,
at codes 63 and 0 alike. No row measures it, since the wake row takes the last time outside 1 %.
Cause, from a scratch copy of the slow run: at wake VCC and the OTA's headroom already stand, so
the hold let go 0.18 us after EN, as soon as RUN rose, while the OTA's bias was still coming back
from the trickle, and the OTA output overshot to 0.90 V against the 0.78 V at which it waits
while held. The same copy with the hold's RUN sense taken through 1 Mohm of rppd and 1.35 pF, about
1.4 us, held the servo 2.5 us longer, kept the OTA output at 0.78 V, and peaked at 0.09 mA in the
first 3 us. Fix: the limiter senses RUN through that RC (XRRUNLATE, XCRUNLATE). In the CI run of
6b1acbf the largest LNA current after each wake is the code's own soft-start overshoot (4.904
mA at code 63 and 0.294 mA at code 0 at slow), and the wake takes longer: 11.65,
14.35 and 11.12 us to within 1 % of code 63 at tt, slow and fast, against 9.18, 9.12
and 9.91 us before, under the 15 us of wake_time.
