* Servo-bias IP top level

* analog part, switch gates as ports
.subckt servo_analog VDD VCC GND IREF D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 LNA_B LNA_C LNA_E RUN OFF VDDD

* reference input, open while powered down
* With the path open the reference diode carries only the keeper's trickle, below, and every
* mirror on VBP with it. Running, the switch stands as a cascode with its gate at RUN, so the pin
* sits a V_GS under VDDD: 0.24 V at slow, 0.41 V at tt and 0.60 V at fast (enable bench).
XIREFRUN IREFDAC RUN IREF GND sg13_hv_nmos w=20u l=1u ng=2 $ wide for a low V_GS at 10 uA, which leaves the reference sink what VDDD allows

* current DAC and limiter
XDAC VDD GND IREFDAC D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 DACOUT VBP dac
XLIM VDD VCC GND DACOUT VCOL VBP HOLD RUN OFF VDDD limiter

* power-down keeper
* With no bias current and VDD at 3.6 V, every PMOS diode rises to within 0.14 to 0.26 V of VDD
* and every NMOS diode falls to 0.2 V, so each PMOS-to-NMOS hand-off of the mirrors would see
* 3.35 to 3.6 V. While EN is low, lv PMOS held off, gate at VDDD and source at OFF, leak into
* NMOS diodes a current that grows with temperature and process as the hv devices' leakage does:
* 12 nA/um at the fast corner, 33 pA/um at typical. Here it draws a trickle out of the reference
* diode; the limiter and the OTA feed their own NMOS diodes. While running, OFF is low, the
* leakers' drains are their sources at V_SG below zero, and KEEP sits at ground.
XKEEPFEED KEEP VDDD OFF VDDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 24 nA at the fast corner, 70 pA at typical
XKEEP KEEP KEEP GND GND sg13_hv_nmos w=2u l=2u ng=1 $ diode, 0.33 V at 24 nA at the fast corner
XKEEPREF IREFDAC KEEP GND GND sg13_hv_nmos w=18u l=2u ng=1 $ nine times, about 0.2 uA: enough to bring the DAC's own bias inside 3.3 V within a few us of VDD arriving with EN low

* servo amplifier
XOTA VDD GND VCOL VCC OTAOUT VBP HOLD OFF VDDD ota

* Keep this zero-volt source in series with the OTA output: the loop bench injects here.
VPROBE BIAS OTAOUT 0

* replica, LNA array and base resistors
XCORE BIAS TAP RBASE VCOL LNA_B LNA_C LNA_E GND core

* LNA base pull-down while powered down
XBASEOFF TAP OFF GND GND sg13_hv_nmos w=10u l=0.5u ng=1 $ short and wide: takes the OTA's 60 uA near ground, LNA current under 1 % of its code 15 to 23 ns after EN falls

* loop capacitors
XCF TAP GND cap_cmim w=57.7u l=57.7u        $ C_F 5 pF, filters OTA and R_F noise ahead of R_BL
XCFB VCOL RBASE cap_cmim w=25.8u l=25.8u    $ C_f 1 pF, makes the loop gain 1/(s R_BR C_f)
XCCOL VCOL GND cap_cmim w=51.6u l=51.6u     $ C_COL 4 pF, replica Miller loop at 11 MHz at code 0, 125 C, and a fifth of the base step through C_f at start-up

* wire loads, DACOUT and VBP carry theirs inside the DAC
CWHOLD HOLD GND 20f       $ hold line to the OTA
CWRUN RUN GND 20f         $ enable lines from the drivers
CWOFF OFF GND 20f
.ends servo_analog

* code control, co-simulated
* Icarus runs the gate-level netlist that Yosys writes from the kit's Liberty, so the cells act
* as their Liberty functions say, with no delay. The bridges give the logic's outputs 0.2 ns edges
* at VDDD levels, and the transistor-level drivers take it from there.
.subckt servo_logic VDDD GND CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/servo_ctrl.vvp"]
* One threshold for each input. Between two thresholds a bridge passes X, and a clock edge that a
* time step lands in then reaches Icarus as 0, X, 1, which Verilog counts as two rising edges.
.model tologic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n
.model toanalog dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
AINPUTS [CLK RST_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN] [clk_d rst_d code5_d code4_d code3_d code2_d code1_d code0_d en_d] tologic
ALOGIC [clk_d rst_d code5_d code4_d code3_d code2_d code1_d code0_d en_d]
+ [a5_d a4_d a3_d a2_d a1_d a0_d ab5_d ab4_d ab3_d ab2_d ab1_d ab0_d] cosim
AOUTPUTS [a5_d a4_d a3_d a2_d a1_d a0_d ab5_d ab4_d ab3_d ab2_d ab1_d ab0_d] [A5 A4 A3 A2 A1 A0 AB5 AB4 AB3 AB2 AB1 AB0] toanalog

* input pins and their wires
CCLK CLK GND 10f
CRST RST_N GND 10f
CCODE0 CODE0 GND 10f
CCODE1 CODE1 GND 10f
CCODE2 CODE2 GND 10f
CCODE3 CODE3 GND 10f
CCODE4 CODE4 GND 10f
CCODE5 CODE5 GND 10f
.ends servo_logic

* whole IP with its code control
.subckt servo_bias VDD VCC VDDD GND IREF CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 LNA_B LNA_C LNA_E EN
XCTRL VDDD GND CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5 servo_logic
XDRV VDDD GND A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5 D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 EN RUN OFF drivers
XANALOG VDD VCC GND IREF D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 LNA_B LNA_C LNA_E RUN OFF VDDD servo_analog

* switch drive wire loads
CWD0 D0 GND 15f
CWD1 D1 GND 15f
CWD2 D2 GND 15f
CWD3 D3 GND 15f
CWD4 D4 GND 15f
CWD5 D5 GND 15f
CWDB0 DB0 GND 15f
CWDB1 DB1 GND 15f
CWDB2 DB2 GND 15f
CWDB3 DB3 GND 15f
CWDB4 DB4 GND 15f
CWDB5 DB5 GND 15f

* enable pin and its wire
CEN EN GND 10f
.ends servo_bias
