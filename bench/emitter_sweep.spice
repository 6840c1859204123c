Servo current against the LNA emitter-path resistance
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
VCODE code 0 0
BD0 d0_source 0 V = {vddd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
BD1 d1_source 0 V = {vddd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
BD2 d2_source 0 V = {vddd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
BD3 d3_source 0 V = {vddd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
BD4 d4_source 0 V = {vddd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
BD5 d5_source 0 V = {vddd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
BDB0 db0_source 0 V = {vddd} - v(d0_source)
BDB1 db1_source 0 V = {vddd} - v(d1_source)
BDB2 db2_source 0 V = {vddd} - v(d2_source)
BDB3 db3_source 0 V = {vddd} - v(d3_source)
BDB4 db4_source 0 V = {vddd} - v(d4_source)
BDB5 db5_source 0 V = {vddd} - v(d5_source)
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
* sweep the codes at each emitter-path resistance, R_ER as drawn
set error_max = 0
set worst_ohm = 0
foreach ohm 0.001 0.1 0.15 0.2 0.3 0.5 0.75 1.0
  alter r.xload.rle = $ohm
  dc vcode 0 63 1
  let current = i(v.xload.vsense)
  let ideal = 250e-6 + v(code) * 4.75e-3 / 63
  let error = 100 * (current - ideal) / ideal
  let e0 = error[0]
  let e32 = error[32]
  let e63 = error[63]
  echo "emitter $ohm ohm: error at code 0 $&e0 %, code 32 $&e32 %, code 63 $&e63 %"
  let worst = vecmax(abs(error))
  if worst > $error_max
    set error_max = "$&worst"
    set worst_ohm = $ohm
  end
end
echo "emitter_error_max_pct = $error_max"
echo "emitter_worst_ohm = $worst_ohm"

* match R_ER to the emitter path at each setting of the core's emitter_ohm
set matched_max = 0
foreach ohm 0.3 0.5 0.75 1.0
  alterparam core emitter_ohm = $ohm
  reset
  alter r.xload.rle = $ohm
  dc vcode 0 63 1
  let current = i(v.xload.vsense)
  let ideal = 250e-6 + v(code) * 4.75e-3 / 63
  let error = 100 * (current - ideal) / ideal
  let e0 = error[0]
  let e32 = error[32]
  let e63 = error[63]
  echo "emitter $ohm ohm, R_ER set for it: error at code 0 $&e0 %, code 32 $&e32 %, code 63 $&e63 %"
  let worst = vecmax(abs(error))
  if worst > $matched_max
    set matched_max = "$&worst"
  end
end
echo "matched_error_max_pct = $matched_max"
.endc
.end
