Whole servo with its logic, clock stopped high and low during an 8 to 56 ramp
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

* 20 MHz clock with two stops, and reset, through their drivers
* Rising edges fall at 15.01 us plus whole periods, and the code moves one edge after it is
* sampled. The clock is held high from 20.265 to 40.265 us, just after the 31 to 32 edge at
* 20.26 us, and low from 40.89 to 60.89 us, after the edge to code 44. Each hold starts and
* ends while the running clock is at the held level, so that no edge is added or lost.
VPULSE pulse_source 0 pulse(0 {vddd} 15.01u 1n 1n 24n 50n)
VHOLDHIGH high_hold 0 pwl(0 0 20.265u 0 20.266u {vddd} 40.265u {vddd} 40.266u 0)
VHOLDLOW low_hold 0 pwl(0 {vddd} 40.89u {vddd} 40.891u 0 60.89u 0 60.891u {vddd})
BCLOCK clk_source 0 V = min(max(v(pulse_source), v(high_hold)), v(low_hold))
RCLOCK clk_source clk 50
VRESET rst_source 0 pwl(0 0 15u 0 15.002u {vddd})
RRESET rst_source rst_n 1k

* code 8 from reset, 56 at 19 us, changed between clock edges
VCODELOW low_source 0 0
VCODE3 code3_source 0 {vddd}
VCODEHIGH high_source 0 pwl(0 0 19.035u 0 19.037u {vddd})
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
save i(v.xload.vsense) v(vddd) v(clk)
save v(xservo.d0) v(xservo.d1) v(xservo.d2) v(xservo.d3) v(xservo.d4) v(xservo.d5)
save v(xservo.db0) v(xservo.db1) v(xservo.db2) v(xservo.db3) v(xservo.db4) v(xservo.db5)
tran 20n 67u

* DAC code read from the switch lines
* A line falls at once and rises late, so the dump lines give a code that is never above the
* DAC's own and the output lines one that is never below it. Settled, the two agree.
meas tran vddd_level avg v(vddd) from = 15u to = 67u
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

* currents and codes at the end of each hold and of the run
meas tran held_high avg i(v.xload.vsense) from = 39.75u to = 40.25u
meas tran held_high_low find code_low at = 40.25u
meas tran held_high_high find code_high at = 40.25u
meas tran held_low avg i(v.xload.vsense) from = 60.35u to = 60.85u
meas tran held_low_low find code_low at = 60.85u
meas tran held_low_high find code_high at = 60.85u
meas tran final avg i(v.xload.vsense) from = 66.5u to = 67u
meas tran final_low find code_low at = 67u
meas tran final_high find code_high at = 67u

* error against the nearer of the two codes that the lines show
let lsb = 4.75e-3 / 63
let high_error_low = 100 * abs(held_high / (250e-6 + held_high_low * lsb) - 1)
let high_error_high = 100 * abs(held_high / (250e-6 + held_high_high * lsb) - 1)
let high_error = high_error_low
if high_error_high < high_error_low
  let high_error = high_error_high
end
let low_error_low = 100 * abs(held_low / (250e-6 + held_low_low * lsb) - 1)
let low_error_high = 100 * abs(held_low / (250e-6 + held_low_high * lsb) - 1)
let low_error = low_error_low
if low_error_high < low_error_low
  let low_error = low_error_high
end
let final_error = 100 * abs(final / (250e-6 + 56 * lsb) - 1)
let held_high_ma = held_high * 1e3
let held_low_ma = held_low * 1e3
let final_ma = final * 1e3

echo "held_high_codes: $&held_high_low $&held_high_high"
echo "held_low_codes: $&held_low_low $&held_low_high"
echo "final_codes: $&final_low $&final_high"
echo "held_high_ma = $&held_high_ma"
echo "held_low_ma = $&held_low_ma"
echo "final_ma = $&final_ma"
echo "held_high_error_pct = $&high_error"
echo "held_low_error_pct = $&low_error"
echo "final_error_pct = $&final_error"
.endc
.end
