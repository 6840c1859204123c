* DAC switch drivers

.subckt drivers VDDD GND A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5 D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5

* Each output stage grows with its bit's switch count, so that the charge the switches couple
* back into a low line lifts it by under 5 % of VDDD.

* bit 0
XNDMID0 DMID0 A0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum load on the logic
XPDMID0 DMID0 A0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for equal edges
XND0 D0 DMID0 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u $ up to 4 switch pairs
XPD0 D0 DMID0 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ twice the NMOS width for equal edges
XNDBMID0 DBMID0 AB0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDBMID0 DBMID0 AB0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDB0 DB0 DBMID0 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPDB0 DB0 DBMID0 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* bit 1
XNDMID1 DMID1 A1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDMID1 DMID1 A1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND1 D1 DMID1 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPD1 D1 DMID1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XNDBMID1 DBMID1 AB1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDBMID1 DBMID1 AB1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDB1 DB1 DBMID1 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPDB1 DB1 DBMID1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* bit 2
XNDMID2 DMID2 A2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDMID2 DMID2 A2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND2 D2 DMID2 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPD2 D2 DMID2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XNDBMID2 DBMID2 AB2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDBMID2 DBMID2 AB2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDB2 DB2 DBMID2 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPDB2 DB2 DBMID2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* bit 3
XNDMID3 DMID3 A3 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDMID3 DMID3 A3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND3 D3 DMID3 GND GND sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ 8 switch pairs
XPD3 D3 DMID3 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ twice the NMOS width
XNDBMID3 DBMID3 AB3 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDBMID3 DBMID3 AB3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDB3 DB3 DBMID3 GND GND sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XPDB3 DB3 DBMID3 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u

* bit 4
XNDMID4 DMID4 A4 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDMID4 DMID4 A4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND4 D4 DMID4 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ 16 and 32 switch pairs, 0.3 pF of dump gates on bit 5
XPD4 D4 DMID4 VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u $ twice the NMOS width
XNDBMID4 DBMID4 AB4 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDBMID4 DBMID4 AB4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDB4 DB4 DBMID4 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XPDB4 DB4 DBMID4 VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u

* bit 5
XNDMID5 DMID5 A5 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDMID5 DMID5 A5 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XND5 D5 DMID5 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XPD5 D5 DMID5 VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u
XNDBMID5 DBMID5 AB5 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDBMID5 DBMID5 AB5 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDB5 DB5 DBMID5 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XPDB5 DB5 DBMID5 VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u

.ends drivers
