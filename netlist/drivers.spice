* DAC switch drivers

.subckt drivers VDDD GND A0 A1 A2 A3 A4 A5 AB0 AB1 AB2 AB3 AB4 AB5 D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5

* D is the NOR of AB and an RC-delayed copy of AB, and DB the same of A. A line falls as soon as
* its input rises and rises only once the delayed copy has fallen through the gate's threshold,
* so a switch turns on before its partner turns off and the overlap ends by itself.
* Each output stage grows with its bit's switch count, so that the charge the switches couple
* back into a low line lifts it by under 5 % of VDDD.

* bit 0
XRD0 AB0 ABDELAYED0 GND rppd w=1u l=20u $ 5.2 kohm, 1.1 ns with the capacitor and gate load
XCD0 ABDELAYED0 GND cap_cmim w=11.6u l=11.6u $ 204 fF, 0.93 ns of overlap at tt with this bit's load
XND0 D0 AB0 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u $ pulls the line down at once, up to 4 switch pairs
XNDLATE0 D0 ABDELAYED0 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u $ sets the trip point with the PMOS pair, 0.41 VDDD at tt
XPD0 DSTACK0 AB0 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ series pair, each twice the NMOS width
XPDLATE0 D0 ABDELAYED0 DSTACK0 VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ late input next to the output, so that the stack node is already high
XRDB0 A0 ADELAYED0 GND rppd w=1u l=20u
XCDB0 ADELAYED0 GND cap_cmim w=11.6u l=11.6u
XNDB0 DB0 A0 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XNDBLATE0 DB0 ADELAYED0 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPDB0 DBSTACK0 A0 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XPDBLATE0 DB0 ADELAYED0 DBSTACK0 VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* bit 1
XRD1 AB1 ABDELAYED1 GND rppd w=1u l=20u
XCD1 ABDELAYED1 GND cap_cmim w=11.45u l=11.45u $ 198 fF, less for the larger load
XND1 D1 AB1 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XNDLATE1 D1 ABDELAYED1 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPD1 DSTACK1 AB1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XPDLATE1 D1 ABDELAYED1 DSTACK1 VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XRDB1 A1 ADELAYED1 GND rppd w=1u l=20u
XCDB1 ADELAYED1 GND cap_cmim w=11.45u l=11.45u
XNDB1 DB1 A1 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XNDBLATE1 DB1 ADELAYED1 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPDB1 DBSTACK1 A1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XPDBLATE1 DB1 ADELAYED1 DBSTACK1 VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* bit 2
XRD2 AB2 ABDELAYED2 GND rppd w=1u l=20u
XCD2 ABDELAYED2 GND cap_cmim w=11.15u l=11.15u $ 188 fF, less for the larger load
XND2 D2 AB2 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XNDLATE2 D2 ABDELAYED2 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPD2 DSTACK2 AB2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XPDLATE2 D2 ABDELAYED2 DSTACK2 VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XRDB2 A2 ADELAYED2 GND rppd w=1u l=20u
XCDB2 ADELAYED2 GND cap_cmim w=11.15u l=11.15u
XNDB2 DB2 A2 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XNDBLATE2 DB2 ADELAYED2 GND GND sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u
XPDB2 DBSTACK2 A2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XPDBLATE2 DB2 ADELAYED2 DBSTACK2 VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* bit 3
XRD3 AB3 ABDELAYED3 GND rppd w=1u l=20u
XCD3 ABDELAYED3 GND cap_cmim w=11u l=11u $ 183 fF, less for the larger load
XND3 D3 AB3 GND GND sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ 8 switch pairs
XNDLATE3 D3 ABDELAYED3 GND GND sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XPD3 DSTACK3 AB3 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XPDLATE3 D3 ABDELAYED3 DSTACK3 VDDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XRDB3 A3 ADELAYED3 GND rppd w=1u l=20u
XCDB3 ADELAYED3 GND cap_cmim w=11u l=11u
XNDB3 DB3 A3 GND GND sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XNDBLATE3 DB3 ADELAYED3 GND GND sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XPDB3 DBSTACK3 A3 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XPDBLATE3 DB3 ADELAYED3 DBSTACK3 VDDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u

* bit 4
XRD4 AB4 ABDELAYED4 GND rppd w=1u l=20u
XCD4 ABDELAYED4 GND cap_cmim w=10.65u l=10.65u $ 172 fF, less for the larger load
XND4 D4 AB4 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ 16 and 32 switch pairs, 0.3 pF of dump gates on bit 5
XNDLATE4 D4 ABDELAYED4 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XPD4 DSTACK4 AB4 VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u
XPDLATE4 D4 ABDELAYED4 DSTACK4 VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u
XRDB4 A4 ADELAYED4 GND rppd w=1u l=20u
XCDB4 ADELAYED4 GND cap_cmim w=10.65u l=10.65u
XNDB4 DB4 A4 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XNDBLATE4 DB4 ADELAYED4 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XPDB4 DBSTACK4 A4 VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u
XPDBLATE4 DB4 ADELAYED4 DBSTACK4 VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u

* bit 5
XRD5 AB5 ABDELAYED5 GND rppd w=1u l=20u
XCD5 ABDELAYED5 GND cap_cmim w=10.05u l=10.05u $ 153 fF, less for the larger load
XND5 D5 AB5 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XNDLATE5 D5 ABDELAYED5 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XPD5 DSTACK5 AB5 VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u
XPDLATE5 D5 ABDELAYED5 DSTACK5 VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u
XRDB5 A5 ADELAYED5 GND rppd w=1u l=20u
XCDB5 ADELAYED5 GND cap_cmim w=10.05u l=10.05u
XNDB5 DB5 A5 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XNDBLATE5 DB5 ADELAYED5 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XPDB5 DBSTACK5 A5 VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u
XPDBLATE5 DB5 ADELAYED5 DBSTACK5 VDDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=18.12u pd=1.52u

.ends drivers
