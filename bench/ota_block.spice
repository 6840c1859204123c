* Servo OTA block bench
.include netlist/ota.spice

* Supplies
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VOTA SUPPLY_OTA 0 {vdd}
ROTA SUPPLY_OTA VDD_OTA 1
VCC SUPPLY_VCC 0 {vcc}
RCC SUPPLY_VCC VCC 1

* INN sense
* Drive INN from its own source. The 5 mA of LNA current in RCC would otherwise
* feed back into INN.
VSENSE SUPPLY_SENSE 0 {vcc}
RSENSE SUPPLY_SENSE SENSE 1

* Reference diode
XMREF VBP VBP VDD VDD sg13_hv_pmos w=20u l=3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
IREF VBP 0 10u
RREF VBP 0 1G

* Hold drive, released at 1 us in the transient
VHOLD HOLD_SOURCE 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.1u 0)
RHOLD HOLD_SOURCE HOLD 1k

* Device under test, running
VOFFLINE OTA_OFF 0 0
VLOGICLINE OTA_VDDD 0 {vddd}
XOTA VDD_OTA 0 INP SENSE OUT VBP HOLD OTA_OFF OTA_VDDD ota

* LNA base path
XRF OUT TAP 0 rppd w=2u l=3.6u
XCF TAP 0 cap_cmim w=57.7u l=57.7u
XRBL TAP LNA_BASE 0 rppd w=1u l=9.4u
XQL1 VCC LNA_BASE 0 0 npn13G2
XQL2 VCC LNA_BASE 0 0 npn13G2
XQL3 VCC LNA_BASE 0 0 npn13G2
XQL4 VCC LNA_BASE 0 0 npn13G2
XQL5 VCC LNA_BASE 0 0 npn13G2
XQL6 VCC LNA_BASE 0 0 npn13G2
XQL7 VCC LNA_BASE 0 0 npn13G2
XQL8 VCC LNA_BASE 0 0 npn13G2
XQL9 VCC LNA_BASE 0 0 npn13G2
XQL10 VCC LNA_BASE 0 0 npn13G2
XQL11 VCC LNA_BASE 0 0 npn13G2
XQL12 VCC LNA_BASE 0 0 npn13G2
XQL13 VCC LNA_BASE 0 0 npn13G2
XQL14 VCC LNA_BASE 0 0 npn13G2
XQL15 VCC LNA_BASE 0 0 npn13G2
XQL16 VCC LNA_BASE 0 0 npn13G2
XQL17 VCC LNA_BASE 0 0 npn13G2
XQL18 VCC LNA_BASE 0 0 npn13G2
XQL19 VCC LNA_BASE 0 0 npn13G2
XQL20 VCC LNA_BASE 0 0 npn13G2
XQL21 VCC LNA_BASE 0 0 npn13G2
XQL22 VCC LNA_BASE 0 0 npn13G2
XQL23 VCC LNA_BASE 0 0 npn13G2
XQL24 VCC LNA_BASE 0 0 npn13G2
XQL25 VCC LNA_BASE 0 0 npn13G2

* Replica path
XRBR OUT REPLICA_BASE 0 rppd w=1u l=290u
XQR VCOL REPLICA_BASE 0 0 npn13G2
XCFB VCOL REPLICA_BASE cap_cmim w=25.8u l=25.8u
XCCOL VCOL 0 cap_cmim w=36.5u l=36.5u

* Collector current
* ICOL stands in for the DAC and limiter. Its DC value of 200 uA is code 63 for
* the sweeps. In the transient it stays off while held, then ramps up in 2 us.
ICOL VCC VCOL DC 200u PWL(0 0 1.5u 0 3.5u 200u)
RCOL VCC VCOL 10Meg

* VCOL clamp
* Clamp VCOL below about 2 V. An ideal source into an off replica would
* otherwise give the solver a false operating point with VCOL at kilovolts.
XMCLAMP VCOL VCOL VCC 0 sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Open-loop drive
* RIN closes the servo at DC only, and CIN holds INP to the AC source. Both are
* changed before the transient so that the loop is closed there.
RIN VCOL INP 1G
CIN DRIVE INP 1
VIN DRIVE 0 DC 0 AC 1

.control
save OUT INP VCOL HOLD VOTA#branch

* Find the operating point at code 63
echo "ota_block: operating point at code 63"
op
let vout_v = v(OUT)
echo "vout_v = $&vout_v"

* Sweep the open-loop response
echo "ota_block: open-loop response at code 63"
ac dec 40 0.1 200Meg
let gain = v(OUT) / v(INP)
let integrator = mag(gain) * 2 * pi * frequency
meas ac gain_db find vdb(OUT) at=0.1
meas ac wi_per_s find integrator at=10k
let zero_rise = integrator / wi_per_s
meas ac fz find frequency when zero_rise=1.41421 rise=1
let excess = cph(gain) + pi / 2 - atan(frequency / fz)
meas ac fp2 find frequency when excess=-0.785398 fall=1
let fz_khz = fz / 1e3
let fp2_mhz = fp2 / 1e6
echo "gain_db = $&gain_db"
echo "wi_per_s = $&wi_per_s"
echo "fz_khz = $&fz_khz"
echo "fp2_mhz = $&fp2_mhz"

* Close the loop and release the hold
echo "ota_block: hold, release and soft start"
alter RIN = 1
alter CIN = 1e-15
tran 5n 8u
meas tran vout_hold find v(OUT) at=0.9u
meas tran vout_release_v find v(OUT) at=1.5u
meas tran vout_final_v find v(OUT) at=8u
meas tran vout_peak_v max v(OUT) from=1u to=8u
meas tran vcol_peak_v max v(VCOL) from=1u to=8u
let settle_error = abs(v(OUT) - vout_final_v)
meas tran settled when settle_error=5m cross=last
meas tran idd avg i(VOTA) from=7u to=8u
let vout_hold_mv = vout_hold * 1e3
let recover_us = (settled - 1.1e-6) * 1e6
let idd_ua = -idd * 1e6
echo "vout_hold_mv = $&vout_hold_mv"
echo "recover_us = $&recover_us"
echo "idd_ua = $&idd_ua"

* Repeat the open-loop sweep at code 0
echo "ota_block: open-loop response at code 0"
alter RIN = 1G
alter CIN = 1
alter ICOL dc = 10u
ac dec 40 0.1 200Meg
let gain = v(OUT) / v(INP)
let integrator = mag(gain) * 2 * pi * frequency
meas ac gain_code0_db find vdb(OUT) at=0.1
meas ac wi_code0_per_s find integrator at=10k
let zero_rise = integrator / wi_code0_per_s
meas ac fz_code0 find frequency when zero_rise=1.41421 rise=1
let excess = cph(gain) + pi / 2 - atan(frequency / fz_code0)
meas ac fp2_code0 find frequency when excess=-0.785398 fall=1
let fz_code0_khz = fz_code0 / 1e3
let fp2_code0_mhz = fp2_code0 / 1e6
echo "fz_code0_khz = $&fz_code0_khz"
echo "fp2_code0_mhz = $&fp2_code0_mhz"
.endc

.end
