* Servo core: replica, LNA array and base resistors
.subckt core BIAS TAP RBASE VCOL LNA_B LNA_C LNA_E GND emitter_ohm=0.15

* replica, one unit of the 1:25 pair
XQR VCOL RBASE REPE GND npn13G2 Nx=1          $ same unit as the LNA, carries I_LNA/25
* Match R_ER to 25 times the LNA's emitter-path resistance. The kit's rsil at 4 um width gives
* 2.25 ohm of heads and 1.741 ohm per um of length, so emitter_ohm from 0.125 to 1 ohm is drawable.
XRER REPE GND GND rsil w=4u l={(25*emitter_ohm-2.25)/1.741*1e-6}     $ 3.75 ohm for the 0.15 ohm of the test load

* LNA array
* Separate instances, not m copies, so that each unit gets its own area draw under mismatch.
XQL1 LNA_C LNA_B LNA_E GND npn13G2 Nx=1 $ 25 units of the replica
XQL2 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL3 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL4 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL5 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL6 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL7 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL8 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL9 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL10 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL11 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL12 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL13 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL14 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL15 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL16 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL17 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL18 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL19 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL20 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL21 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL22 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL23 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL24 LNA_C LNA_B LNA_E GND npn13G2 Nx=1
XQL25 LNA_C LNA_B LNA_E GND npn13G2 Nx=1

* LNA base feed
XRF BIAS TAP GND rppd w=1u l=1.8u               $ 0.53 kohm, isolates the OTA from C_F
XRBL TAP LNA_B GND rppd w=1u l=9.5u             $ 2.51 kohm, sets the bias noise into the 54 ohm base node

* replica base feed
* Built from 25 pairs of the R_F and R_BL segments, heads included, so that R_BR is exactly 25 (R_F + R_BL).
XRBF1 BIAS RB1A GND rppd w=1u l=1.8u $ R_F segment
XRBB1 RB1A RB1 GND rppd w=1u l=9.5u $ R_BL segment
XRBF2 RB1 RB2A GND rppd w=1u l=1.8u
XRBB2 RB2A RB2 GND rppd w=1u l=9.5u
XRBF3 RB2 RB3A GND rppd w=1u l=1.8u
XRBB3 RB3A RB3 GND rppd w=1u l=9.5u
XRBF4 RB3 RB4A GND rppd w=1u l=1.8u
XRBB4 RB4A RB4 GND rppd w=1u l=9.5u
XRBF5 RB4 RB5A GND rppd w=1u l=1.8u
XRBB5 RB5A RB5 GND rppd w=1u l=9.5u
XRBF6 RB5 RB6A GND rppd w=1u l=1.8u
XRBB6 RB6A RB6 GND rppd w=1u l=9.5u
XRBF7 RB6 RB7A GND rppd w=1u l=1.8u
XRBB7 RB7A RB7 GND rppd w=1u l=9.5u
XRBF8 RB7 RB8A GND rppd w=1u l=1.8u
XRBB8 RB8A RB8 GND rppd w=1u l=9.5u
XRBF9 RB8 RB9A GND rppd w=1u l=1.8u
XRBB9 RB9A RB9 GND rppd w=1u l=9.5u
XRBF10 RB9 RB10A GND rppd w=1u l=1.8u
XRBB10 RB10A RB10 GND rppd w=1u l=9.5u
XRBF11 RB10 RB11A GND rppd w=1u l=1.8u
XRBB11 RB11A RB11 GND rppd w=1u l=9.5u
XRBF12 RB11 RB12A GND rppd w=1u l=1.8u
XRBB12 RB12A RB12 GND rppd w=1u l=9.5u
XRBF13 RB12 RB13A GND rppd w=1u l=1.8u
XRBB13 RB13A RB13 GND rppd w=1u l=9.5u
XRBF14 RB13 RB14A GND rppd w=1u l=1.8u
XRBB14 RB14A RB14 GND rppd w=1u l=9.5u
XRBF15 RB14 RB15A GND rppd w=1u l=1.8u
XRBB15 RB15A RB15 GND rppd w=1u l=9.5u
XRBF16 RB15 RB16A GND rppd w=1u l=1.8u
XRBB16 RB16A RB16 GND rppd w=1u l=9.5u
XRBF17 RB16 RB17A GND rppd w=1u l=1.8u
XRBB17 RB17A RB17 GND rppd w=1u l=9.5u
XRBF18 RB17 RB18A GND rppd w=1u l=1.8u
XRBB18 RB18A RB18 GND rppd w=1u l=9.5u
XRBF19 RB18 RB19A GND rppd w=1u l=1.8u
XRBB19 RB19A RB19 GND rppd w=1u l=9.5u
XRBF20 RB19 RB20A GND rppd w=1u l=1.8u
XRBB20 RB20A RB20 GND rppd w=1u l=9.5u
XRBF21 RB20 RB21A GND rppd w=1u l=1.8u
XRBB21 RB21A RB21 GND rppd w=1u l=9.5u
XRBF22 RB21 RB22A GND rppd w=1u l=1.8u
XRBB22 RB22A RB22 GND rppd w=1u l=9.5u
XRBF23 RB22 RB23A GND rppd w=1u l=1.8u
XRBB23 RB23A RB23 GND rppd w=1u l=9.5u
XRBF24 RB23 RB24A GND rppd w=1u l=1.8u
XRBB24 RB24A RB24 GND rppd w=1u l=9.5u
XRBF25 RB24 RB25A GND rppd w=1u l=1.8u
XRBB25 RB25A RBASE GND rppd w=1u l=9.5u

.ends core
