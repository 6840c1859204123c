* Series limiter with start-up hold

.subckt limiter VDD VCC GND DACOUT VCOL VBP HOLD RUN OFF VDDD

* Series device and gate top
XLIMIT DACOUT GATE VCOL GND sg13_hv_nmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u $ 0.5 uA/um at 200 uA, about 20 mV of drop once the replica conducts
XTRACK GATE GATE VCC GND sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.25 uA/sq at 1 uA, 0.16 V over the limiter's need at every corner
XCGATE GATE GND cap_cmim w=81.6u l=81.6u $ 10 pF, 0.1 V/us from the 1 uA feed, a decade of limiter current a microsecond
CWGATE GATE GND 20f

* Gate feed, 1 uA running and 20 uA while precharging
* The feed is switched on the NMOS side of a PMOS mirror. The mirror diode always carries
* 1 uA, so that no NMOS drain on FG rises past VDD less a PMOS threshold.
XFEEDREF FG FG VDD VDD sg13_hv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, 20 uA within the headroom at 2.7 V
XFEED FEEDTOP FG VDD VDD sg13_hv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1:1 with XFEEDREF
XFEEDCASC GATE GND FEEDTOP FEEDTOP sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ own well, keeps the feed drain a V_SG above a grounded gate
XFEEDSINK FG NBIAS GND GND sg13_hv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA running feed

* Precharge until the gate passes PREREF
XPRECHARGE FG PREREF PRETAIL GND sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ wide, so that 19 uA still steers within 0.2 V
XPREDONE VCC GATE PRETAIL GND sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ same as XPRECHARGE, draws from VCC once done
XPRETAIL PRETAIL NBIAS GND GND sg13_hv_nmos w=38u l=3u ng=1 as=12.92p ad=12.92p ps=76.68u pd=76.68u $ 19 uA, the gate to PREREF in 1 us

* Hold the gate off
XGATEOFF GATE HOLD GND GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ takes the 20 uA precharge
XGATEDOWN GATE OFF GND GND sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties the gate capacitor while powered down, when the hold has no feed

* Collector clamp
* XCLAMPSTOP blocks the paths from VCC through the clamp and pause pairs into the grounded gate
* while held, when XRCOL keeps the collector at VCC.
* XRCOL carries no current while the servo holds VCOL at VCC. With the replica off, the gate loop
* holds VCOL 0.1 to 0.2 V higher and XRCOL then loads it with 0.4 to 0.8 uA, so the limiter never
* runs starved and the loop stays damped at any load.
XCLAMPREF VCC OFFSET TAIL GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ weak inversion at 3 uA, so the offset steers the tail fully
XCLAMPIN CLAMPDRAIN VCOL TAIL GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matched to XCLAMPREF
XCLAMPSTOP GATE GATE CLAMPDRAIN GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as wide as XCLAMPIN, low drop
XCLAMPTAIL TAIL NBIAS GND GND sg13_hv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 uA
XRCOL VCOL VCC GND rppd w=0.5u l=481u $ 250 kohm

* Hold back the gate ramp while the servo lags
* With VCOL 75 mV over VCC the pair takes the whole 1 uA feed, and above that it pulls the gate
* down gently, so the limiter passes little more than the servo has taken up and the ramp goes on
* at the pace that the servo follows. At VCOL = VCC it takes no more than 0.4 uA of the feed.
XPAUSEREF VCC PAUSEREF PAUSETAIL GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion at 3 uA
XPAUSEIN CLAMPDRAIN VCOL PAUSETAIL GND sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matched to XPAUSEREF
XPAUSETAIL PAUSETAIL NBIAS GND GND sg13_hv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 uA, beats the feed and what the precharge still passes

* Clamp and pause references above VCC
* The guard is gated from VCC, so it opens only once the feed drain stands a V_SG above VCC and
* keeps VCC out of the VDD well while VDD is below VCC.
XOFFSETFEED OFFSETTOP VBP VDD VDD sg13_hv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA
XOFFSETGUARD OFFSET VCC OFFSETTOP OFFSETTOP sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ own well, wide for 0.4 V of feed headroom at 2.7 V
XROFFSET OFFSET PAUSEREF GND rppd w=0.5u l=168u $ 87.5 kohm, OFFSET 0.25 V above VCC
XRPAUSE PAUSEREF VCC GND rppd w=0.5u l=72u $ 37.5 kohm, PAUSEREF 75 mV above VCC

* Precharge reference, just short of the limiter's onset
* A diode at the density of the limiter at 10 uA stands on a node 0.15 V below VCC, so the
* precharge ends where the limiter would pass 30 to 300 nA at every corner.
XPREFEED PREREF VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
XPREDIODE PREREF PREREF BELOWVCC GND sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 25 nA/um at 1 uA
XRBELOW VCC BELOWVCC GND rppd w=0.5u l=144u $ 75 kohm, 0.15 V at 2 uA drawn from VCC
XBELOWSINK BELOWVCC NBIAS GND GND sg13_hv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 uA, the diode's 1 uA and 2 uA through XRBELOW

* NMOS bias
XNBIASFEED NBIAS VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
XNBIASKEEP NBIAS VDDD OFF VDDD sg13_lv_pmos w=2u l=0.13u ng=1 $ power-down keeper, 24 nA at the fast corner; more only feeds XPRETAIL's nineteen times
XNBIAS NBIAS NBIAS GND GND sg13_hv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching

* Headroom replica of the OTA input stack
* Powered down, the trickle takes microseconds to charge STACK and HOLDTOP after VDD arrives, so
* followers from VDDD hold them a threshold under VDDD, off VDD's ground side. Running, OFF is low.
XSTACKHOLD VDDD OFF STACK GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower, off while STACK sits above VDDD
XHOLDTOPHOLD VDDD OFF HOLDTOP GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower, as XSTACKHOLD
XTAIL STACK VBP VDD VDD sg13_hv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 uA, same density as the OTA tail
XRMARGIN STACK HEAD GND rppd w=0.5u l=100u $ 52 kohm, 0.16 V of margin over the OTA stack
XPAIR READY VCC HEAD HEAD sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ same density as the OTA input device
XREADYCLAMP READY READY VCC GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ READY stays near VCC + V_GS

* Threshold sink with hysteresis
XSINK READY NBIAS GND GND sg13_hv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 uA once released
XHYSTSWITCH READY HOLD HYST GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch only
XHYSTSINK HYST NBIAS GND GND sg13_hv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA more while held, release at 83% of the stack current

* Hold output
* HOLD is clamped by three diodes rather than pulled to VDD, and the cascode keeps the feed
* drain away from ground when HOLD is low.
XHOLDFEED HOLDTOP VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
XHOLDCASC HOLD GND HOLDTOP HOLDTOP sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ own well
XHOLDTOP HOLD HOLD HOLDMID GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp
XHOLDMID HOLDMID HOLDMID HOLDLOW GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp
XHOLDLOW HOLDLOW HOLDLOW GND GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp
XRELEASE HOLD READY RELEASE GND sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong against the 1 uA feed
XVCCSENSE RELEASE VCC SENSERUN GND sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, sinks the 1 uA feed only with VCC above about 1 V
* The RUN sense comes through an RC, so that at wake the hold stands until the bias is back from
* the power-down trickle. Taken straight from RUN, the hold let go 0.15 to 0.18 us after EN, the
* OTA output overshot, and the LNA current pulsed to 5.4 mA at slow.
XRRUNLATE RUN RUNLATE GND rppd w=0.5u l=2000u $ 1.04 Mohm, narrow, with XCRUNLATE about 1.4 us
XCRUNLATE RUNLATE GND cap_cmim w=30u l=30u $ 1.35 pF
XRUNSENSE SENSERUN RUNLATE GND GND sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ EN low holds as a missing VCC does
CWHOLD HOLD GND 50f

* DAC current to ground while held
* While held, XDUMPTIE makes XDUMP a diode, which keeps DACOUT 0.56 V or more above ground at
* any code, so the DAC's output cascodes see no more than 3.3 V from drain to well with VDD at
* 3.6 V. Once released, XDUMPOFF holds the gate at ground, so no node is left floating.
XDUMP DACOUT DUMPGATE GND GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 0.56 V at 10 uA and 125 C, 1.1 V at 200 uA and -40 C
XDUMPTIE DACOUT HOLD DUMPGATE GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch only
XDUMPOFF DUMPGATE NBIAS GND GND sg13_hv_nmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA, weak against the tie

.ends limiter
