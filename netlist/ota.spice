* Servo OTA

.subckt ota VDD GND INP INN OUT VBP HOLD OFF VDDD

* Split tail
* Each half of the tail feeds one source of the pair, so RDEG carries no bias
* current and costs no headroom at 2.7 V.
XM5A SA VBP VDD VDD sg13_hv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ half tail, 5 uA
XM5B SB VBP VDD VDD sg13_hv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ half tail, 5 uA
* Powered down, followers from VDDD hold the tail nodes a threshold under VDDD while the trickle
* is still charging the pair's wells after VDD arrives. Running, OFF is low and SA and SB sit
* above VDDD, so the followers are off.
XSAHOLD VDDD OFF SA GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, on the tail node
XSBHOLD VDDD OFF SB GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAHOLD

* Degenerated input pair
XM1A STAGE1 INP SA SA sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ weak inversion, own well
XM1B TOP INN SB SB sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ weak inversion, own well
XRDEG SA SB GND rppd w=1u l=232u $ 60 kohm, g_m1 down to 21 uS
CSA SA GND 15f $ route to RDEG
CSB SB GND 15f $ route to RDEG

* Cascoded mirror load
XRB TOP GATE GND rppd w=1u l=271u $ 70 kohm, 0.35 V of cascode bias
XM3C GATE TOP MID3 GND sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ cascode for stage gain
XM3 MID3 GATE GND GND sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ low V_DSsat at 5 uA
XM4C STAGE1 TOP MID4 GND sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ cascode for stage gain
XM4 MID4 GATE GND GND sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ low V_DSsat at 5 uA
CGATE GATE GND 15f $ return from far end of RB

* Second stage
XM2 OUT STAGE1 GND GND sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ g_m2 near 0.8 mS
XM6 SOURCE6 VBP VDD VDD sg13_hv_pmos w=120u l=3u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u $ 60 uA from VBP
XM6C OUTP CASC SOURCE6 SOURCE6 sg13_hv_pmos w=120u l=1u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u $ own well
* XM6P's gate is at ground, so its source OUTP stands a V_SG above ground however low OUT is
* pulled, and M6C never holds the whole of VDD: powered down, and while waking, when M6 turns on
* before CASC settles and M6C's gate follows its source up, OUT sits at ground.
XM6P OUT GND OUTP OUTP sg13_hv_pmos w=90u l=1u ng=6 as=21.6p ad=17.1p ps=122.88u pd=92.28u $ own well, wide: 0.13 to 0.23 V across it running at the fast corner

* Cascode bias for M6
* M6C keeps M6 below 3.3 V from drain to source whatever OUT does, in the hold and while the
* servo pulls OUT down after VCC arrives late. The weak diode leaves M6 0.8 to 1.1 V.
XCASFEED CASCN VBP VDD VDD sg13_hv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA
XCASCNKEEP CASCN VDDD OFF VDDD sg13_lv_pmos w=4u l=0.13u ng=1 $ power-down keeper, 48 nA at the fast corner keeps XCASFEED under 3.3 V
XCASN CASCN CASCN GND GND sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA sink mirror
XCASM CASC CASCN GND GND sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA into the diode
XCASD CASC CASC VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, so CASC sits 1.74 to 1.79 V below VDD over the corners

* Miller compensation
XRZ STAGE1 ZERO GND rppd w=1u l=120u $ 31 kohm, PI zero near 300 kHz
XCC ZERO OUT cap_cmim w=109.5u l=109.5u $ 18 pF, w_I near 1e6 per second
CSTAGE1 STAGE1 GND 20f $ route to M2 and RZ
COUT OUT GND 100f $ bottom plate of CC and route

* Hold switch
* While held, MH2 closes the second stage on itself, so OUT waits at the V_GS of M2 at the M6
* current (0.56 V at the fast corner, 0.79 V at the slow one) instead of at ground. STAGE1 is
* then already where M2 balances M6 when the hold ends, so OUT leaves the hold without a step.
XMH2 STAGE1 HOLD OUT GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, on a high-impedance node

.ends ota
