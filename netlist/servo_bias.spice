* Servo-bias IP top level

* analog part, switch gates as ports
.subckt servo_analog VDD VCC GND IREF D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 LNA_B LNA_C LNA_E

* current DAC and limiter
XDAC VDD GND IREF D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 DACOUT VBP dac
XLIM VDD VCC GND DACOUT VCOL VBP HOLD limiter

* servo amplifier
XOTA VDD GND VCOL VCC OTAOUT VBP HOLD ota

* Keep this zero-volt source in series with the OTA output: the loop bench injects here.
VPROBE BIAS OTAOUT 0

* replica, LNA array and base resistors
XCORE BIAS TAP RBASE VCOL LNA_B LNA_C LNA_E GND core

* loop capacitors
XCF TAP GND cap_cmim w=57.7u l=57.7u        $ C_F 5 pF, filters OTA and R_F noise ahead of R_BL
XCFB VCOL RBASE cap_cmim w=25.8u l=25.8u    $ C_f 1 pF, makes the loop gain 1/(s R_BR C_f)
XCCOL VCOL GND cap_cmim w=51.6u l=51.6u     $ C_COL 4 pF, replica Miller loop at 11 MHz at code 0, 125 C, and a fifth of the base step through C_f at start-up

* wire loads, DACOUT and VBP carry theirs inside the DAC
CWHOLD HOLD GND 20f       $ hold line to the OTA
.ends servo_analog

* code control, co-simulated
* Icarus runs the gate-level netlist that Yosys writes from the kit's Liberty, so the cells act
* as their Liberty functions say, with no delay. The bridges give the logic's outputs 0.2 ns edges
* at VDDD levels, and the transistor-level drivers take it from there.
.subckt servo_logic VDDD GND CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/servo_ctrl.vvp"]
* One threshold for each input. Between two thresholds a bridge passes X, and a clock edge that a
* time step lands in then reaches Icarus as 0, X, 1, which Verilog counts as two rising edges.
.model tologic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n
.model toanalog dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
AINPUTS [CLK RST_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] [clk_d rst_d code5_d code4_d code3_d code2_d code1_d code0_d] tologic
ALOGIC [clk_d rst_d code5_d code4_d code3_d code2_d code1_d code0_d]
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
.subckt servo_bias VDD VCC VDDD GND IREF CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 LNA_B LNA_C LNA_E
XCTRL VDDD GND CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5 servo_logic
XDRV VDDD GND A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5 D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 drivers
XANALOG VDD VCC GND IREF D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 LNA_B LNA_C LNA_E servo_analog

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
.ends servo_bias
