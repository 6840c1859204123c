Servo start-up with the supplies in the other orders and with EN low
.include netlist/servo_bias.spice
.include bench/lna_load.spice

* logic levels for the switch gates
VLOGIC vddd 0 {vddd}
IREFLOW ireflow 0 10u
RREFLOW ireflow 0 1g
CREFLOW ireflow 0 1p
IREFLATE ireflate 0 10u
RREFLATE ireflate 0 1g
CREFLATE ireflate 0 1p

* The IP opens the reference path while powered down, so the case with EN low takes its
* reference from a kit NMOS mirror, which falls to ground there instead of driving the pin to -10 kV.
IREFSLEEP 0 sleep_reference_diode 10u
XREFSLEEPDIODE sleep_reference_diode sleep_reference_diode 0 0 sg13_hv_nmos w=20u l=2u ng=2
XREFSLEEPOUT irefsleep sleep_reference_diode 0 0 sg13_hv_nmos w=20u l=2u ng=2
CREFSLEEP irefsleep 0 1p

* code 0 while VDD ramps in 10 us under a live VCC
VSUPPLYLOW low_supply_source 0 pwl(0 0 10u {vdd})
RSUPPLYLOW low_supply_source low_vdd 0.5
VCOLLECTORLOW low_vcc 0 {vcc}
VSENSELOW low_vcc low_vcc_ip 0
RLOWD0 0 low_d0 1k
RLOWD1 0 low_d1 1k
RLOWD2 0 low_d2 1k
RLOWD3 0 low_d3 1k
RLOWD4 0 low_d4 1k
RLOWD5 0 low_d5 1k
RLOWDB0 vddd low_db0 1k
RLOWDB1 vddd low_db1 1k
RLOWDB2 vddd low_db2 1k
RLOWDB3 vddd low_db3 1k
RLOWDB4 vddd low_db4 1k
RLOWDB5 vddd low_db5 1k
RLOWRUN vddd low_run 1k
RLOWOFF 0 low_off 1k
XLOW low_vdd low_vcc_ip 0 ireflow low_d0 low_d1 low_d2 low_d3 low_d4 low_d5 low_db0 low_db1 low_db2 low_db3 low_db4 low_db5 low_b low_c low_e low_run low_off vddd servo_analog
XLOWLOAD low_b low_c low_e low_vcc low_rfin 0 lna_load
VRFLOW low_rfin 0 0

* code 63 with VDD up within the first microsecond and VCC held at 0 for 20 us, then rising in 1 us
* VDD starts from 0, as in the step bench, so the run begins from a dead circuit and needs no
* operating point of the held state.
VSUPPLYLATE late_supply_source 0 pwl(0 0 1u {vdd})
RSUPPLYLATE late_supply_source late_vdd 0.5
VCOLLECTORLATE late_vcc 0 pwl(0 0 20u 0 21u {vcc})
RLATED0 vddd late_d0 1k
RLATED1 vddd late_d1 1k
RLATED2 vddd late_d2 1k
RLATED3 vddd late_d3 1k
RLATED4 vddd late_d4 1k
RLATED5 vddd late_d5 1k
RLATEDB0 0 late_db0 1k
RLATEDB1 0 late_db1 1k
RLATEDB2 0 late_db2 1k
RLATEDB3 0 late_db3 1k
RLATEDB4 0 late_db4 1k
RLATEDB5 0 late_db5 1k
RLATERUN vddd late_run 1k
RLATEOFF 0 late_off 1k
XLATE late_vdd late_vcc 0 ireflate late_d0 late_d1 late_d2 late_d3 late_d4 late_d5 late_db0 late_db1 late_db2 late_db3 late_db4 late_db5 late_b late_c late_e late_run late_off vddd servo_analog
XLATELOAD late_b late_c late_e late_vcc late_rfin 0 lna_load
VRFLATE late_rfin 0 0

* code 63 while VDD ramps in 10 us under a live VCC with EN low, EN rising at 20 us
* While EN is low the logic drives both lines of every pair high, so every D and DB line is low
* and both switches of each pair are on; at EN rising the D lines rise to code 63.
VSUPPLYSLEEP sleep_supply_source 0 pwl(0 0 10u {vdd})
RSUPPLYSLEEP sleep_supply_source sleep_vdd 0.5
VCOLLECTORSLEEP sleep_vcc 0 {vcc}
VENABLESLEEP sleep_enable 0 pwl(0 0 20u 0 20.002u {vddd})
VDISABLESLEEP sleep_disable 0 pwl(0 {vddd} 20u {vddd} 20.002u 0)
RSLEEPD0 sleep_enable sleep_d0 1k
RSLEEPD1 sleep_enable sleep_d1 1k
RSLEEPD2 sleep_enable sleep_d2 1k
RSLEEPD3 sleep_enable sleep_d3 1k
RSLEEPD4 sleep_enable sleep_d4 1k
RSLEEPD5 sleep_enable sleep_d5 1k
RSLEEPDB0 0 sleep_db0 1k
RSLEEPDB1 0 sleep_db1 1k
RSLEEPDB2 0 sleep_db2 1k
RSLEEPDB3 0 sleep_db3 1k
RSLEEPDB4 0 sleep_db4 1k
RSLEEPDB5 0 sleep_db5 1k
RSLEEPRUN sleep_enable sleep_run 1k
RSLEEPOFF sleep_disable sleep_off 1k
XSLEEP sleep_vdd sleep_vcc 0 irefsleep sleep_d0 sleep_d1 sleep_d2 sleep_d3 sleep_d4 sleep_d5 sleep_db0 sleep_db1 sleep_db2 sleep_db3 sleep_db4 sleep_db5 sleep_b sleep_c sleep_e sleep_run sleep_off vddd servo_analog
XSLEEPLOAD sleep_b sleep_c sleep_e sleep_vcc sleep_rfin 0 lna_load
VRFSLEEP sleep_rfin 0 0

* Tie every node to ground through 1 Tohm, as in the operating-point benches
.option rshunt=1e12

.control
save v(low_vdd) v(low_vcc) i(vsenselow) i(v.xlowload.vsense) v(xlow.vcol)
save v(late_vcc) v(xlate.vcol) v(xlate.hold) v(late_b) i(v.xlateload.vsense)
save v(xsleep.vcol) i(v.xsleepload.vsense) i(vsupplysleep)
.include bench/hv/order_save.inc
tran 20n 45u

* VCC current into the IP while VDD is below VCC, at code 0
let below = v(low_vdd) lt v(low_vcc)
let icc_low = vecmax(i(vsenselow) * below)
meas tran current_low avg i(v.xlowload.vsense) from = 43u to = 45u
let icc_in_ua = icc_low * 1e6
let error_low = 100 * abs(current_low / 250e-6 - 1)

* LNA current and collector with VCC rising last, at code 63
meas tran ilna_peak max i(v.xlateload.vsense) from = 20u to = 45u
meas tran vcol_peak max v(xlate.vcol)
meas tran current_late avg i(v.xlateload.vsense) from = 43u to = 45u
let ilna_peak_ma = ilna_peak * 1e3
let error_late = 100 * abs(current_late / 5e-3 - 1)

* VDD and LNA currents with EN low once VDD is up, then the wake at code 63
meas tran idd_sleep avg i(vsupplysleep) from = 18u to = 20u
meas tran lna_sleep avg i(v.xsleepload.vsense) from = 18u to = 20u
meas tran vcol_peak_sleep max v(xsleep.vcol)
meas tran current_sleep avg i(v.xsleepload.vsense) from = 43u to = 45u
let idd_sleep_ua = -idd_sleep * 1e6
let lna_sleep_ua = abs(lna_sleep) * 1e6
let error_sleep = 100 * abs(current_sleep / 5e-3 - 1)

* largest voltage across any hv device pair
.include bench/hv/order_pairs.inc
echo "icc_in_below_vcc_ua = $&icc_in_ua"
echo "error_code0_pct = $&error_low"
echo "ilna_peak_late_ma = $&ilna_peak_ma"
echo "vcol_peak_late_v = $&vcol_peak"
echo "error_late_pct = $&error_late"
echo "idd_en_low_ua = $&idd_sleep_ua"
echo "lna_en_low_ua = $&lna_sleep_ua"
echo "vcol_peak_en_low_v = $&vcol_peak_sleep"
echo "error_en_low_pct = $&error_sleep"
echo "hv_max_v = $&hv_max"
echo "hv_max_pair: $hv_max_pair"
echo "hv_gate_max_v = $&hv_gate_max"
echo "hv_gate_max_pair: $hv_gate_max_pair"
.endc
.end
