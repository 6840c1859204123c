* Core as an extraction writes it, devices numbered afresh
.subckt core BIAS TAP RBASE VCOL LNA_B LNA_C LNA_E GND
X42 LNA_B TAP GND rppd l=9.5u w=1u b=0
X57 GND GND GND GND npn13g2 nx=1
X66 LNA_C LNA_B LNA_E GND npn13g2 nx=1
X67 LNA_C LNA_B LNA_E GND npn13g2 nx=1
XQR VCOL RBASE repe GND npn13g2 nx=1
.ends core
