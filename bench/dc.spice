Servo current over all 64 codes
.include netlist/servo_bias.spice
.include bench/lna_load.spice

* supplies and reference
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 0.5
VCOLLECTOR vcc 0 {vcc}
VLOGIC vddd 0 {vddd}
IREFERENCE iref 0 10u
RREFERENCE iref 0 1g
CREFERENCE iref 0 1p

* code ramp and switch gates through the logic's drive impedance
* Step the code in thirds and make each changing pair before breaking it, as the logic does. At the
* first third both switches of every changing pair conduct, at the second the bits that turn on
* open their dumps, and at the next whole code the bits that turn off open their outputs. With both
* gates of a pair moved in one step, Newton's first iterate lifts the dumping pair's common node
* by the whole gate swing, above the cascode source at a 2.7 V supply, and with six pairs broken
* in one step at the 31 to 32 carry, a mismatch sample lost its operating point.
.func bit(sweep, weight, ahead) {floor((floor(sweep / 3 + 0.01) + ahead) / weight)
+ - 2 * floor((floor(sweep / 3 + 0.01) + ahead) / (2 * weight))}
.func third(sweep) {sweep - 3 * floor(sweep / 3 + 0.01)}
VCODE code 0 0
BD0 d0_source 0 V = {vddd} * (third(v(code)) < 0.5 ? bit(v(code), 1, 0) : third(v(code)) < 1.5
+ ? bit(v(code), 1, 0) * bit(v(code), 1, 1) : bit(v(code), 1, 1))
BD1 d1_source 0 V = {vddd} * (third(v(code)) < 0.5 ? bit(v(code), 2, 0) : third(v(code)) < 1.5
+ ? bit(v(code), 2, 0) * bit(v(code), 2, 1) : bit(v(code), 2, 1))
BD2 d2_source 0 V = {vddd} * (third(v(code)) < 0.5 ? bit(v(code), 4, 0) : third(v(code)) < 1.5
+ ? bit(v(code), 4, 0) * bit(v(code), 4, 1) : bit(v(code), 4, 1))
BD3 d3_source 0 V = {vddd} * (third(v(code)) < 0.5 ? bit(v(code), 8, 0) : third(v(code)) < 1.5
+ ? bit(v(code), 8, 0) * bit(v(code), 8, 1) : bit(v(code), 8, 1))
BD4 d4_source 0 V = {vddd} * (third(v(code)) < 0.5 ? bit(v(code), 16, 0) : third(v(code)) < 1.5
+ ? bit(v(code), 16, 0) * bit(v(code), 16, 1) : bit(v(code), 16, 1))
BD5 d5_source 0 V = {vddd} * (third(v(code)) < 0.5 ? bit(v(code), 32, 0) : third(v(code)) < 1.5
+ ? bit(v(code), 32, 0) * bit(v(code), 32, 1) : bit(v(code), 32, 1))
BDB0 db0_source 0 V = {vddd} * (third(v(code)) < 0.5 ? 1 - bit(v(code), 1, 0)
+ : (1 - bit(v(code), 1, 0)) * (1 - bit(v(code), 1, 1)))
BDB1 db1_source 0 V = {vddd} * (third(v(code)) < 0.5 ? 1 - bit(v(code), 2, 0)
+ : (1 - bit(v(code), 2, 0)) * (1 - bit(v(code), 2, 1)))
BDB2 db2_source 0 V = {vddd} * (third(v(code)) < 0.5 ? 1 - bit(v(code), 4, 0)
+ : (1 - bit(v(code), 4, 0)) * (1 - bit(v(code), 4, 1)))
BDB3 db3_source 0 V = {vddd} * (third(v(code)) < 0.5 ? 1 - bit(v(code), 8, 0)
+ : (1 - bit(v(code), 8, 0)) * (1 - bit(v(code), 8, 1)))
BDB4 db4_source 0 V = {vddd} * (third(v(code)) < 0.5 ? 1 - bit(v(code), 16, 0)
+ : (1 - bit(v(code), 16, 0)) * (1 - bit(v(code), 16, 1)))
BDB5 db5_source 0 V = {vddd} * (third(v(code)) < 0.5 ? 1 - bit(v(code), 32, 0)
+ : (1 - bit(v(code), 32, 0)) * (1 - bit(v(code), 32, 1)))
RD0 d0_source d0 1k
RD1 d1_source d1 1k
RD2 d2_source d2 1k
RD3 d3_source d3 1k
RD4 d4_source d4 1k
RD5 d5_source d5 1k
RDB0 db0_source db0 1k
RDB1 db1_source db1 1k
RDB2 db2_source db2 1k
RDB3 db3_source db3 1k
RDB4 db4_source db4 1k
RDB5 db5_source db5 1k

* enable lines at the drivers' levels, running
RRUN vddd run 1k
ROFF 0 off 1k

XSERVO vdd vcc 0 iref d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 lna_b lna_c lna_e run off vddd servo_analog
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

* Tie every node to ground through 1 Tohm. Without it the first Newton step meets a singular
* matrix in the R_BR chain and the HBT thermal nodes return NaN at the slow corner.
.option rshunt=1e12

.control
* sweep all codes from one operating point to the next, in thirds
dc vcode 0 189 1
let sweep_current = i(v.xload.vsense)
let sweep_offset = 1000 * (v(xservo.vcol) - v(vcc))

* keep the whole codes
setplot new
compose v-sweep start=0 stop=63 step=1
setscale v-sweep
let code = vector(64)
let current = vector(64)
let offset = vector(64)
let index = 0
while index < 64
  let current[index] = dc1.sweep_current[3 * index]
  let offset[index] = dc1.sweep_offset[3 * index]
  let index = index + 1
end
let ideal = 250e-6 + code * 4.75e-3 / 63
let error = 100 * (current - ideal) / ideal

* worst error and smallest step
let error_max = vecmax(abs(error))
let steps = vector(63)
let index = 0
while index < 63
  let steps[index] = (current[index + 1] - current[index]) / (4.75e-3 / 63)
  let index = index + 1
end
let step_min = vecmin(steps)
let i0 = current[0] * 1e3
let i32 = current[32] * 1e3
let i63 = current[63] * 1e3
let e0 = error[0]
let e32 = error[32]
let e63 = error[63]

* collector against VCC at code 63, which is the OTA's input offset
let offset63 = offset[63]
* keep the curve for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata dc_codes.txt current error

echo "ilna_code0_ma = $&i0"
echo "ilna_code32_ma = $&i32"
echo "ilna_code63_ma = $&i63"
echo "error_code0_pct = $&e0"
echo "error_code32_pct = $&e32"
echo "error_code63_pct = $&e63"
echo "ota_offset_code63_mv = $&offset63"
echo "error_max_pct = $&error_max"
echo "step_min_lsb = $&step_min"
.endc
.end
