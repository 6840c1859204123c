Switch drivers into the DAC gates, codes 0 to 63 and back
.include netlist/servo_bias.spice
.include bench/lna_load.spice

* supplies and reference
VSUPPLY vdd_source 0 pwl(0 0 1u {vdd})
RSUPPLY vdd_source vdd 0.5
VCOLLECTOR vcc 0 {vcc}
VLOGIC vddd 0 {vddd}
IREFERENCE iref 0 10u
RREFERENCE iref 0 1g
CREFERENCE iref 0 1p

* 20 MHz clock, reset released at 5 us
VCLOCK clk_source 0 pulse(0 {vddd} 5.01u 1n 1n 24n 50n)
RCLOCK clk_source clk 50
VRESET rst_source 0 pwl(0 0 5u 0 5.002u {vddd})
RRESET rst_source rst_n 1k

* code 63 at 9 us, once the servo has started, and 0 at 13 us, changed between clock edges
VCODE code_source 0 pwl(0 0 9.035u 0 9.037u {vddd} 13.035u {vddd} 13.037u 0)
RCODE0 code_source code0 1k
RCODE1 code_source code1 1k
RCODE2 code_source code2 1k
RCODE3 code_source code3 1k
RCODE4 code_source code4 1k
RCODE5 code_source code5 1k

XSERVO vdd vcc vddd 0 iref clk rst_n code0 code1 code2 code3 code4 code5 lna_b lna_c lna_e servo_bias
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

.control
save v(xservo.d0) v(xservo.d1) v(xservo.d2) v(xservo.d3) v(xservo.d4) v(xservo.d5)
save v(xservo.db0) v(xservo.db1) v(xservo.db2) v(xservo.db3) v(xservo.db4) v(xservo.db5)
save v(xservo.xanalog.xdac.common0) v(xservo.xanalog.xdac.common1) v(xservo.xanalog.xdac.common2)
save v(xservo.xanalog.xdac.common3) v(xservo.xanalog.xdac.common4) v(xservo.xanalog.xdac.common5)
save v(xservo.xanalog.dacout) v(vddd)
tran 5n 16.5u

* Take the lower line of each pair at every time point. It stays near 0 V while the lines
* move in the right order, and reaches mid-swing where both switches are off at once.
let up = time ge 9u and time lt 13u
let down = time ge 13u
let crossing_up = 0
let crossing_down = 0
let common_peak = 0
let bit = 0
while bit < 6
  let lower = (v(xservo.d{$&bit}) + v(xservo.db{$&bit}) - abs(v(xservo.d{$&bit}) - v(xservo.db{$&bit}))) / 2
  let worst_up = vecmax(lower * up)
  let worst_down = vecmax(lower * down)
  let peak = vecmax(v(xservo.xanalog.xdac.common{$&bit}) * (up + down))
  echo "bit $&bit: lower line at most $&worst_up V rising, $&worst_down V falling, common node peak $&peak V"
  if worst_up > crossing_up
    let crossing_up = worst_up
  end
  if worst_down > crossing_down
    let crossing_down = worst_down
  end
  if peak > common_peak
    let common_peak = peak
  end
  let bit = bit + 1
end
meas tran vddd_level avg v(vddd) from = 9u to = 16.5u
let crossing_up_pct = 100 * crossing_up / vddd_level
let crossing_down_pct = 100 * crossing_down / vddd_level
meas tran dacout_peak max v(xservo.xanalog.dacout) from = 9u to = 16.5u

echo "crossing_up_v = $&crossing_up"
echo "crossing_down_v = $&crossing_down"
echo "crossing_up_pct = $&crossing_up_pct"
echo "crossing_down_pct = $&crossing_down_pct"
echo "common_peak_v = $&common_peak"
echo "dacout_peak_v = $&dacout_peak"
.endc
.end
