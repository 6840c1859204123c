Whole servo with its logic, code steps 8, 56, 8, 63
.include netlist/servo_bias.spice
.include bench/lna_load.spice

* supplies and reference
* Ramp VDD over the first microsecond, so that the run starts from a dead circuit and the
* start-up hold acts before the first code.
VSUPPLY vdd_source 0 pwl(0 0 1u {vdd})
RSUPPLY vdd_source vdd 0.5
VCOLLECTOR vcc 0 {vcc}
VLOGIC vddd 0 {vddd}
IREFERENCE iref 0 10u
RREFERENCE iref 0 1g
CREFERENCE iref 0 1p

* 20 MHz clock and reset through their drivers
* Start the clock and release reset at 15 us. The servo takes up to 11 us to start at the slow
* corner, and the first code must settle on a running loop.
VCLOCK clk_source 0 pulse(0 {vddd} 15.01u 1n 1n 24n 50n)
RCLOCK clk_source clk 50
VRESET rst_source 0 pwl(0 0 15u 0 15.002u {vddd})
RRESET rst_source rst_n 1k

* code 8 from reset, 56 at 19 us, 8 at 25 us, 63 at 31 us, changed between clock edges
VCODELOW low_source 0 pwl(0 0 31.035u 0 31.037u {vddd})
VCODE3 code3_source 0 {vddd}
VCODEHIGH high_source 0 pwl(0 0 19.035u 0 19.037u {vddd} 25.035u {vddd} 25.037u 0 31.035u 0 31.037u {vddd})
RCODE0 low_source code0 1k
RCODE1 low_source code1 1k
RCODE2 low_source code2 1k
RCODE3 code3_source code3 1k
RCODE4 high_source code4 1k
RCODE5 high_source code5 1k

* enable pin high
VENABLE enable_source 0 {vddd}
RENABLE enable_source enable 1k

* Tie every node to ground through 1 Tohm, as in the operating-point benches. Without it the
* operating point at VDD of 0 V took ngspice's transient fallback at slow, and the run stalled or
* stopped at its first time step.
.option rshunt=1e12

XSERVO vdd vcc vddd 0 iref clk rst_n code0 code1 code2 code3 code4 code5 lna_b lna_c lna_e enable servo_bias
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

.control
save v(xservo.xanalog.vcol) v(xservo.xanalog.dacout) v(lna_b) i(v.xload.vsense) i(vsupply) v(vddd)
.include bench/hv/step_save.inc
tran 20n 37u

* keep the LNA current for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata step_current.txt i(v.xload.vsense)

* settled currents at the end of each code
meas tran settled8 avg i(v.xload.vsense) from = 18.5u to = 19u
meas tran settled56 avg i(v.xload.vsense) from = 24.5u to = 25u
meas tran back8 avg i(v.xload.vsense) from = 30.5u to = 31u
meas tran settled63 avg i(v.xload.vsense) from = 36.5u to = 37u

* error of each settled code
let ideal8 = 250e-6 + 8 * 4.75e-3 / 63
let ideal56 = 250e-6 + 56 * 4.75e-3 / 63
let errors = vector(4)
let errors[0] = 100 * abs(settled8 / ideal8 - 1)
let errors[1] = 100 * abs(settled56 / ideal56 - 1)
let errors[2] = 100 * abs(back8 / ideal8 - 1)
let errors[3] = 100 * abs(settled63 / 5e-3 - 1)
let error_max = vecmax(errors)
let error8 = errors[0]
let error56 = errors[1]
let error_back8 = errors[2]
let error63 = errors[3]

* last time outside 1% of final after each step
let deviation_up = abs(i(v.xload.vsense) / settled56 - 1)
let deviation_down = abs(i(v.xload.vsense) / back8 - 1)
meas tran leave_up when deviation_up = 0.01 cross = last from = 19.035u to = 25u
meas tran leave_down when deviation_down = 0.01 cross = last from = 25.035u to = 31u
let settle_up = (leave_up - 19.035u) * 1e6
let settle_down = (leave_down - 25.035u) * 1e6
let settle_max = settle_up
if settle_down > settle_up
  let settle_max = settle_down
end

* supply current at code 63
meas tran supply avg i(vsupply) from = 36.5u to = 37u
let idd = -supply * 1e6

* collector and DAC output excursions after reset
meas tran vcol_peak max v(xservo.xanalog.vcol) from = 15u to = 37u
meas tran dacout_peak max v(xservo.xanalog.dacout) from = 15u to = 37u

* lower line of each switch pair while the code rises (to 8, to 56, to 63) and falls (to 8)
* The line that turns one switch on moves before the one that turns the other off, so the
* lower line stays near ground; its peak is how far both switches of a pair are ever off.
let rising = (time ge 15u and time lt 25u) or time ge 31u
let falling = time ge 25u and time lt 31u
let crossing_up = 0
let crossing_down = 0
let bit = 0
while bit < 6
  let lower = (v(xservo.d{$&bit}) + v(xservo.db{$&bit}) - abs(v(xservo.d{$&bit}) - v(xservo.db{$&bit}))) / 2
  let worst_up = vecmax(lower * rising)
  let worst_down = vecmax(lower * falling)
  if worst_up > crossing_up
    let crossing_up = worst_up
  end
  if worst_down > crossing_down
    let crossing_down = worst_down
  end
  let bit = bit + 1
end
meas tran vddd_level avg v(vddd) from = 15u to = 37u
let crossing_up_pct = 100 * crossing_up / vddd_level
let crossing_down_pct = 100 * crossing_down / vddd_level

* DAC code read from the switch lines
* A line falls at once and rises late, so the dump lines give a code that is never above the
* DAC's own and the output lines one that is never below it. Each ramp is timed on the bound
* that moves last.
let code_low = 0 * time
let code_high = 0 * time
let bit = 0
let weight = 1
while bit < 6
  let code_low = code_low + weight * (v(xservo.d{$&bit}) gt vddd_level / 2)
  let code_high = code_high + weight * (v(xservo.db{$&bit}) lt vddd_level / 2)
  let weight = 2 * weight
  let bit = bit + 1
end

* clocks taken by each 48-code ramp, from its first switch change to its last
meas tran up_first when code_low = 8.5 rise = 1 from = 19.035u
meas tran up_last when code_low = 55.5 rise = 1 from = 19.035u
meas tran down_first when code_high = 55.5 fall = 1 from = 25.035u
meas tran down_last when code_high = 8.5 fall = 1 from = 25.035u
meas tran top_last when code_low = 62.5 rise = 1 from = 31.035u
let clocks_up = (up_last - up_first) / 50n + 1
let clocks_down = (down_last - down_first) / 50n + 1

* largest fall below the running peak in a rising ramp, and rise above the running low in a
* falling one, from the code change to the ramp's last switch change
let lsb = 4.75e-3 / 63
let current = i(v.xload.vsense)
let points = length(time)
let window_start = vector(3)
let window_end = vector(3)
let window_sign = vector(3)
let window_start[0] = 19.035u
let window_end[0] = up_last
let window_sign[0] = 1
let window_start[1] = 25.035u
let window_end[1] = down_last
let window_sign[1] = -1
let window_start[2] = 31.035u
let window_end[2] = top_last
let window_sign[2] = 1
let glitch_up = 0
let glitch_down = 0
let window = 0
while window < 3
  let first = points - nint(mean(time ge window_start[window]) * points)
  let last = points - nint(mean(time gt window_end[window]) * points) - 1
  let sign = window_sign[window]
  let extreme = sign * current[first]
  let worst = 0
  let index = first
  while index le last
    let value = sign * current[index]
    if value > extreme
      let extreme = value
    end
    if extreme - value > worst
      let worst = extreme - value
    end
    let index = index + 1
  end
  if sign > 0
    if worst > glitch_up
      let glitch_up = worst
    end
  else
    if worst > glitch_down
      let glitch_down = worst
    end
  end
  let window = window + 1
end
let glitch_up_lsb = glitch_up / lsb
let glitch_down_lsb = glitch_down / lsb

* overshoot after 8 to 56 and undershoot after 56 to 8, in % of the final current
meas tran peak56 max i(v.xload.vsense) from = 19.035u to = 25u
meas tran low8 min i(v.xload.vsense) from = 25.035u to = 31u
let overshoot = 100 * (peak56 / settled56 - 1)
let undershoot = 100 * (1 - low8 / back8)

* largest voltage across any hv device pair
.include bench/hv/step_pairs.inc
echo "error_code8_pct = $&error8"
echo "error_code56_pct = $&error56"
echo "error_back8_pct = $&error_back8"
echo "error_code63_pct = $&error63"
echo "error_max_pct = $&error_max"
echo "settle_up_us = $&settle_up"
echo "settle_down_us = $&settle_down"
echo "settle_max_us = $&settle_max"
echo "idd_ua = $&idd"
echo "vcol_peak_v = $&vcol_peak"
echo "dacout_peak_v = $&dacout_peak"
echo "crossing_up_pct = $&crossing_up_pct"
echo "crossing_down_pct = $&crossing_down_pct"
echo "ramp_clocks_up = $&clocks_up"
echo "ramp_clocks_down = $&clocks_down"
echo "glitch_up_lsb = $&glitch_up_lsb"
echo "glitch_down_lsb = $&glitch_down_lsb"
echo "overshoot_pct = $&overshoot"
echo "undershoot_pct = $&undershoot"
echo "hv_max_v = $&hv_max"
echo "hv_max_pair: $hv_max_pair"
echo "hv_gate_max_v = $&hv_gate_max"
echo "hv_gate_max_pair: $hv_gate_max_pair"
.endc
.end
