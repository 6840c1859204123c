* LNA test load
.subckt lna_load LNA_B LNA_C LNA_E VCC RFIN GND emitter_ohm=0.15

* emitter and collector inductors, Q 10 at 2.4 GHz
* VSENSE reads the LNA collector current.
LE LNA_E EMITTER 0.1n
RLE EMITTER GND {emitter_ohm}
VSENSE VCC FEED 0
LC FEED COLLECTOR 4n
RLC COLLECTOR LNA_C 6.0

* RF input from a 50 ohm source at RFIN
RSOURCE RFIN SOURCE 50
XCIN SOURCE LNA_B cap_cmim w=57.7u l=57.7u m=2   $ 10 pF input block

* RF output into 50 ohm
XCOUT LNA_C OUTPUT cap_cmim w=57.7u l=57.7u m=2  $ 10 pF output block
ROUT OUTPUT GND 50
.ends lna_load
