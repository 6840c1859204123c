* Current DAC

.subckt dac VDD GND IREF D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 DACOUT VBP

* Unit sources
* Every unit is one 2 x 3 um finger in the common-centroid array of layout/dac.py. The LSB has
* 3 units and the reference and the offset 10 each, so the LSB is 0.3 of IREF against the code
* law's 19/63, and code 63 comes out 0.5 % low.

* Reference diode, 10 units
* IREF and VBP are separate pins, so the diode closes through XRGATE, which carries no DC current.
* The units' drains sit on REFMID under a cascode like every branch's, so that the reference's
* drain voltage is that of the sources it sets.
XREF01 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1 $ 10 uA, 60 um2 at 0.35 V overdrive
XREF02 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XREF03 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XREF04 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XREF05 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XREF06 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XREF07 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XREF08 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XREF09 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XREF10 REFMID VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XRGATE IREF VBP GND rppd w=1u l=10u $ 2.6 kohm, drain to gate

* Offset branch, 10 units
XOFF01 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1 $ same as the reference
XOFF02 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XOFF03 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XOFF04 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XOFF05 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XOFF06 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XOFF07 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XOFF08 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XOFF09 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XOFF10 OFFSET VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1

* Bit 0, 3 units
XB0_1 SOURCE0 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1 $ 3 units a code
XB0_2 SOURCE0 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB0_3 SOURCE0 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1

* Bit 1, 6 units
XB1_1 SOURCE1 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB1_2 SOURCE1 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB1_3 SOURCE1 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB1_4 SOURCE1 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB1_5 SOURCE1 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB1_6 SOURCE1 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1

* Bit 2, 12 units
XB2_01 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_02 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_03 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_04 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_05 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_06 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_07 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_08 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_09 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_10 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_11 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB2_12 SOURCE2 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1

* Bit 3, 24 units
XB3_01 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_02 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_03 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_04 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_05 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_06 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_07 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_08 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_09 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_10 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_11 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_12 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_13 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_14 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_15 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_16 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_17 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_18 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_19 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_20 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_21 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_22 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_23 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB3_24 SOURCE3 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1

* Bit 4, 48 units
XB4_01 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_02 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_03 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_04 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_05 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_06 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_07 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_08 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_09 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_10 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_11 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_12 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_13 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_14 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_15 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_16 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_17 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_18 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_19 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_20 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_21 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_22 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_23 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_24 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_25 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_26 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_27 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_28 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_29 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_30 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_31 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_32 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_33 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_34 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_35 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_36 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_37 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_38 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_39 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_40 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_41 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_42 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_43 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_44 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_45 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_46 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_47 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB4_48 SOURCE4 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1

* Bit 5, 96 units
XB5_01 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_02 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_03 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_04 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_05 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_06 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_07 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_08 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_09 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_10 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_11 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_12 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_13 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_14 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_15 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_16 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_17 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_18 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_19 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_20 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_21 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_22 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_23 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_24 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_25 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_26 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_27 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_28 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_29 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_30 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_31 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_32 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_33 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_34 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_35 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_36 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_37 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_38 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_39 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_40 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_41 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_42 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_43 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_44 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_45 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_46 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_47 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_48 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_49 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_50 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_51 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_52 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_53 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_54 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_55 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_56 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_57 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_58 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_59 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_60 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_61 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_62 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_63 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_64 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_65 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_66 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_67 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_68 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_69 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_70 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_71 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_72 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_73 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_74 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_75 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_76 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_77 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_78 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_79 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_80 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_81 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_82 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_83 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_84 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_85 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_86 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_87 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_88 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_89 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_90 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_91 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_92 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_93 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_94 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_95 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1
XB5_96 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1

* Cascode bias
XBIASP BIASN VBP VDD VDD sg13_hv_pmos w=4u l=3u ng=1 $ 2 uA, 2 um per uA
XBIASN BIASN BIASN GND GND sg13_hv_nmos w=2u l=2u ng=1 $ 2 uA sink mirror
XBIASM VCASC BIASN GND GND sg13_hv_nmos w=2u l=2u ng=1 $ copies the 2 uA into the VCASC diode
XBIASD VCASC VCASC VDD VDD sg13_hv_pmos w=1u l=8u ng=1 $ weak, 0.56 to 0.78 V across the sources

* Cascodes
* Each cascode is 2 um wide per uA, as the reference is, so that every source sees the same
* drain voltage. Fingers stop at 24 um.
* At the fast corner the reference's cascode keeps only 0.10 V across it, at the edge of
* saturation, so there the reference's drain sits 33 mV above the sources' and not level with them.
XCASREF IREF VCASC REFMID VDD sg13_hv_pmos w=20u l=1u ng=1 $ 2 um per uA, as the offset's
* The clamp holds IREF within a V_SG of REFMID while VCASC is not yet there, as at power-up, when
* the reference's cascode is off and the IREF sink would pull its node far below ground. In
* operation its V_SG is the cascode's 0.10 to 0.50 V, 0.6 V or more below what 10 uA needs, and
* whatever it carries still comes from the reference units.
XCLAMP IREF IREF REFMID VDD sg13_hv_pmos w=4u l=1u ng=1 $ 0.94 to 1.13 V at 10 uA over the corners
XCASOFF DACOUT VCASC OFFSET VDD sg13_hv_pmos w=20u l=1u ng=1 $ same as the reference's
XCAS0 COMMON0 VCASC SOURCE0 VDD sg13_hv_pmos w=6u l=1u ng=1
XCAS1 COMMON1 VCASC SOURCE1 VDD sg13_hv_pmos w=12u l=1u ng=1
XCAS2 COMMON2 VCASC SOURCE2 VDD sg13_hv_pmos w=24u l=1u ng=1
XCAS3 COMMON3 VCASC SOURCE3 VDD sg13_hv_pmos w=48u l=1u ng=2
XCAS4 COMMON4 VCASC SOURCE4 VDD sg13_hv_pmos w=96u l=1u ng=4
XCAS5 COMMON5 VCASC SOURCE5 VDD sg13_hv_pmos w=192u l=1u ng=8

* Switch pairs
* Each switch is 1 um wide for each LSB of its bit. Each pair sits in its own well on its common
* node. The dump switches are long so that a
* dumping pair's common node sits near DACOUT, 1.22 to 1.33 V over the corners. A lower node
* would forward-bias the off output switch's drain into its well at 125 C.
XOUT0 DACOUT DB0 COMMON0 COMMON0 sg13_hv_pmos w=1u l=1u ng=1 $ 80 mV on, leak-limited
XDUMP0 GND D0 COMMON0 COMMON0 sg13_hv_pmos w=1u l=2u ng=1 $ V_SG near 1.25 V at the bit current
XOUT1 DACOUT DB1 COMMON1 COMMON1 sg13_hv_pmos w=2u l=1u ng=1
XDUMP1 GND D1 COMMON1 COMMON1 sg13_hv_pmos w=2u l=2u ng=1
XOUT2 DACOUT DB2 COMMON2 COMMON2 sg13_hv_pmos w=4u l=1u ng=1
XDUMP2 GND D2 COMMON2 COMMON2 sg13_hv_pmos w=4u l=2u ng=1
XOUT3 DACOUT DB3 COMMON3 COMMON3 sg13_hv_pmos w=8u l=1u ng=1
XDUMP3 GND D3 COMMON3 COMMON3 sg13_hv_pmos w=8u l=2u ng=1
XOUT4 DACOUT DB4 COMMON4 COMMON4 sg13_hv_pmos w=16u l=1u ng=1
XDUMP4 GND D4 COMMON4 COMMON4 sg13_hv_pmos w=16u l=2u ng=1
XOUT5 DACOUT DB5 COMMON5 COMMON5 sg13_hv_pmos w=32u l=1u ng=2
XDUMP5 GND D5 COMMON5 COMMON5 sg13_hv_pmos w=32u l=2u ng=2

.ends dac
