* Core as the schematic writes it
.subckt core BIAS TAP RBASE VCOL LNA_B LNA_C LNA_E GND
XQR VCOL RBASE REPE GND npn13G2 nx=1
XQL1 LNA_C LNA_B LNA_E GND npn13G2 nx=1
XRBL TAP LNA_B GND rppd w=1u l=9.5u
.ends core
.subckt dac VDD GND
XQ7 LNA_C B E GND npn13G2 nx=1
.ends dac
