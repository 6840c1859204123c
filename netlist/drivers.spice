* DAC switch drivers

* One switch gate line
* The line is the NOR of IN and an RC-delayed copy of IN. It falls as soon as IN rises and rises
* only once the delayed copy has fallen through the gate's threshold, so a switch turns on before
* its partner turns off and the overlap ends by itself. The kit computes the junction areas.
.subckt drive_line IN OUT VDDD GND wn=2u ngates=2 delay_side=11.6u
XRDELAY IN DELAYED GND rppd w=1u l=20u $ 5.2 kohm, 1.1 ns with the capacitor and gate load
XCDELAY DELAYED GND cap_cmim w={delay_side} l={delay_side} $ trimmed to each bit's gate load
XNFAST OUT IN GND GND sg13_lv_nmos w={wn} l=0.13u ng={ngates} $ pulls the line down at once
XNLATE OUT DELAYED GND GND sg13_lv_nmos w={wn} l=0.13u ng={ngates} $ sets the trip point with the PMOS pair, 0.41 VDDD at tt
XPFAST STACK IN VDDD VDDD sg13_lv_pmos w={2 * wn} l=0.13u ng={ngates} $ series pair, each twice the NMOS width
XPLATE OUT DELAYED STACK VDDD sg13_lv_pmos w={2 * wn} l=0.13u ng={ngates} $ late input next to the output, so that the stack node is already high
.ends drive_line

.subckt drivers VDDD GND A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5 D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 EN RUN OFF

* D is the NOR of AB and its delayed copy, and DB the same of A. Each output stage grows with its
* bit's switch count, so that the charge the switches couple back into a low line lifts it by
* under 5 % of VDDD. Each delay capacitor is trimmed against its bit's gate load for about
* 0.93 ns of overlap at tt.

* bits 0 to 2, up to 4 switch pairs
XLD0 AB0 D0 VDDD GND drive_line wn=2u ngates=2 delay_side=11.6u $ 204 fF
XLDB0 A0 DB0 VDDD GND drive_line wn=2u ngates=2 delay_side=11.6u $ 204 fF
XLD1 AB1 D1 VDDD GND drive_line wn=2u ngates=2 delay_side=11.45u $ 198 fF, less for the larger load
XLDB1 A1 DB1 VDDD GND drive_line wn=2u ngates=2 delay_side=11.45u $ 198 fF
XLD2 AB2 D2 VDDD GND drive_line wn=2u ngates=2 delay_side=11.15u $ 188 fF
XLDB2 A2 DB2 VDDD GND drive_line wn=2u ngates=2 delay_side=11.15u $ 188 fF

* bit 3, 8 switch pairs
XLD3 AB3 D3 VDDD GND drive_line wn=4u ngates=2 delay_side=11u $ twice the width, 183 fF
XLDB3 A3 DB3 VDDD GND drive_line wn=4u ngates=2 delay_side=11u $ twice the width, 183 fF

* bits 4 and 5, 16 and 32 switch pairs, 0.3 pF of dump gates on bit 5
XLD4 AB4 D4 VDDD GND drive_line wn=8u ngates=4 delay_side=10.65u $ four times the width, 172 fF
XLDB4 A4 DB4 VDDD GND drive_line wn=8u ngates=4 delay_side=10.65u $ four times the width, 172 fF
XLD5 AB5 D5 VDDD GND drive_line wn=8u ngates=4 delay_side=10.05u $ four times the width, 153 fF
XLDB5 A5 DB5 VDDD GND drive_line wn=8u ngates=4 delay_side=10.05u $ four times the width, 153 fF

* enable buffer, RUN high and OFF low while the servo runs
* OFF drives the LNA base pull-down and the limiter's gate pull-down, about 40 fF with its wire,
* and sources the keeper's leakage, 0.1 uA at the fast corner. From EN falling to the LNA current
* under 1 % of its code takes 15 ns in all (enable bench, tt and fast). RUN drives the IREF switch
* and the limiter's hold gate, about 70 fF with its wire, and rises slowly: a fast edge, coupled
* through the IREF switch's overlap, lifted IREFDAC from its powered-down 3.20 V to 3.29 V at the
* fast corner before the switch conducted.
XNOFF OFF EN GND GND sg13_lv_nmos w=1u l=0.13u ng=1 $ small loads, minimum width
XPOFF OFF EN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XNRUN RUN OFF GND GND sg13_lv_nmos w=1u l=0.13u ng=1 $ RUN falls at once
XPRUN RUN OFF VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 $ weak, RUN rises in about 15 ns at the fast corner and IREFDAC stays within 4 mV of 3.20 V

.ends drivers
