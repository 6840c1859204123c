Whole servo with its logic, powered down and woken at codes 63 and 0
.include netlist/servo_bias.spice
.include bench/lna_load.spice

* supplies
* VDD ramps over the first microsecond, so that the run starts from a dead circuit.
VSUPPLY vdd_source 0 pwl(0 0 1u {vdd})
RSUPPLY vdd_source vdd 0.5
VCOLLECTOR vcc 0 {vcc}
VLOGIC vddd 0 {vddd}

* reference from a kit NMOS mirror
* The IP opens the reference path while powered down, and a real sink then falls to ground.
IREFERENCE 0 reference_diode 10u
XREFDIODE reference_diode reference_diode 0 0 sg13_hv_nmos w=20u l=2u ng=2
XREFOUT iref_sense reference_diode 0 0 sg13_hv_nmos w=20u l=2u ng=2
VREFSENSE iref iref_sense 0
CREFERENCE iref 0 1p

* 20 MHz clock and reset through their drivers, reset released at 2 us
VCLOCK clk_source 0 pulse(0 {vddd} 2.01u 1n 1n 24n 50n)
RCLOCK clk_source clk 50
VRESET rst_source 0 pwl(0 0 2u 0 2.002u {vddd})
RRESET rst_source rst_n 1k

* code 0 from reset, 63 at 22 us and 0 again at 62 us, each while powered down
VCODE code_source 0 pwl(0 0 22.035u 0 22.037u {vddd} 62.035u {vddd} 62.037u 0)
RCODE0 code_source code0 1k
RCODE1 code_source code1 1k
RCODE2 code_source code2 1k
RCODE3 code_source code3 1k
RCODE4 code_source code4 1k
RCODE5 code_source code5 1k

* EN low from 20 to 40 us and from 60 to 80 us
VENABLE enable_source 0 pwl(0 {vddd} 20u {vddd} 20.002u 0 40u 0 40.002u {vddd}
+ 60u {vddd} 60.002u 0 80u 0 80.002u {vddd})
RENABLE enable_source enable 1k

* Tie every node to ground through 100 Gohm, 10 pA per volt. The operating point at VDD of 0 V
* needs it with the keeper's devices in; 1 Tohm, as in the other benches, was not enough at
* typical. What the shunts add to the powered-down VDD current, at most 36 pA a node at 3.6 V,
* was not measured apart from the rest.
.option rshunt=1e11

XSERVO vdd vcc vddd 0 iref clk rst_n code0 code1 code2 code3 code4 code5 lna_b lna_c lna_e enable servo_bias
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

.control
save v(xservo.xanalog.vcol) v(lna_b) i(v.xload.vsense) i(vsupply) i(vlogic) i(vcollector) i(vrefsense)
+ v(enable) v(iref)
.include bench/hv/enable_save.inc
tran 20n 100u

* keep the LNA current for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata enable_current.txt i(v.xload.vsense) v(enable)

* running currents, before each power-down and at the end of each wake
meas tran running0 avg i(v.xload.vsense) from = 19u to = 20u
meas tran woken63 avg i(v.xload.vsense) from = 59u to = 60u
meas tran woken0 avg i(v.xload.vsense) from = 99u to = 100u
* The mirror's output sits at the pin, 0.3 V or more under its diode, so it passes a few percent
* less than 10 uA; the errors are against the reference current that it passes.
meas tran reference0 avg i(vrefsense) from = 19u to = 20u
meas tran iref_pin avg v(iref) from = 19u to = 20u
let ideal0 = 250e-6 * reference0 / 10e-6
let ideal63 = 5e-3 * reference0 / 10e-6
let error_running0 = 100 * abs(running0 / ideal0 - 1)
let error_woken63 = 100 * abs(woken63 / ideal63 - 1)
let error_woken0 = 100 * abs(woken0 / ideal0 - 1)
let return0 = 100 * abs(woken0 / running0 - 1)

* currents at the end of each power-down, the first with the logic at code 63, the second at 0
meas tran idd_down_first avg i(vsupply) from = 39u to = 40u
meas tran idd_down_second avg i(vsupply) from = 79u to = 80u
meas tran lna_down_first avg i(v.xload.vsense) from = 39u to = 40u
meas tran lna_down_second avg i(v.xload.vsense) from = 79u to = 80u
let idd_down_ua = -idd_down_first * 1e6
if -idd_down_second * 1e6 > idd_down_ua
  let idd_down_ua = -idd_down_second * 1e6
end
let lna_down_ua = abs(lna_down_first) * 1e6
if abs(lna_down_second) * 1e6 > lna_down_ua
  let lna_down_ua = abs(lna_down_second) * 1e6
end

* the other rails at the end of the second power-down, for the datasheet: VDDD feeds the drivers and
* the keeper's leakers here, since the co-simulated logic draws nothing, and VCC the LNA collector
* and the limiter's references above VCC
meas tran iddd_down avg i(vlogic) from = 79u to = 80u
meas tran icc_down avg i(vcollector) from = 79u to = 80u
let iddd_down_ua = -iddd_down * 1e6
let icc_down_ua = -icc_down * 1e6

* power-down time, EN falling to the LNA current under 1 % of its code
meas tran off0 when i(v.xload.vsense) = {0.01 * 250e-6} fall = 1 from = 20u to = 40u
meas tran off63 when i(v.xload.vsense) = {0.01 * 5e-3} fall = 1 from = 60u to = 80u
let off0_us = (off0 - 20u) * 1e6
let off63_us = (off63 - 60u) * 1e6
let off_max = off0_us
if off63_us > off_max
  let off_max = off63_us
end

* wake time, EN rising to the last time outside 1 % of the woken current
let deviation63 = abs(i(v.xload.vsense) / woken63 - 1)
let deviation0 = abs(i(v.xload.vsense) / woken0 - 1)
meas tran leave63 when deviation63 = 0.01 cross = last from = 40u to = 60u
meas tran leave0 when deviation0 = 0.01 cross = last from = 80u to = 100u
let wake63_us = (leave63 - 40u) * 1e6
let wake0_us = (leave0 - 80u) * 1e6
let wake_max = wake63_us
if wake0_us > wake_max
  let wake_max = wake0_us
end

* replica collector over both wakes
meas tran vcol_peak63 max v(xservo.xanalog.vcol) from = 40u to = 60u
meas tran vcol_peak0 max v(xservo.xanalog.vcol) from = 80u to = 100u
let vcol_peak = vcol_peak63
if vcol_peak0 > vcol_peak
  let vcol_peak = vcol_peak0
end

* largest voltage across any hv device pair, over the whole run and while powered down
.include bench/hv/enable_pairs.inc
let running0_ma = running0 * 1e3
let reference_ua = reference0 * 1e6
echo "running0_ma = $&running0_ma"
echo "reference_ua = $&reference_ua"
echo "iref_pin_v = $&iref_pin"
echo "error_running0_pct = $&error_running0"
echo "error_woken63_pct = $&error_woken63"
echo "error_woken0_pct = $&error_woken0"
echo "return0_pct = $&return0"
echo "idd_down_ua = $&idd_down_ua"
echo "lna_down_ua = $&lna_down_ua"
echo "iddd_down_ua = $&iddd_down_ua"
echo "icc_down_ua = $&icc_down_ua"
echo "off0_us = $&off0_us"
echo "off63_us = $&off63_us"
echo "off_max_us = $&off_max"
echo "wake63_us = $&wake63_us"
echo "wake0_us = $&wake0_us"
echo "wake_max_us = $&wake_max"
echo "vcol_peak63_v = $&vcol_peak63"
echo "vcol_peak0_v = $&vcol_peak0"
echo "vcol_peak_v = $&vcol_peak"
echo "hv_max_v = $&hv_max"
echo "hv_max_pair: $hv_max_pair"
echo "hv_gate_max_v = $&hv_gate_max"
echo "hv_gate_max_pair: $hv_gate_max_pair"
.endc
.end
