Servo loop gain at codes 0 and 63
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

* switch gates through the logic's drive impedance, all bits together
VSELECT select 0 0
BDTRUE dtrue 0 V = {vddd} * v(select)
BDCOMP dcomp 0 V = {vddd} * (1 - v(select))
RD0 dtrue d0 1k
RD1 dtrue d1 1k
RD2 dtrue d2 1k
RD3 dtrue d3 1k
RD4 dtrue d4 1k
RD5 dtrue d5 1k
RDB0 dcomp db0 1k
RDB1 dcomp db1 1k
RDB2 dcomp db2 1k
RDB3 dcomp db3 1k
RDB4 dcomp db4 1k
RDB5 dcomp db5 1k

* enable lines at the drivers' levels, running
RRUN vddd run 1k
ROFF 0 off 1k

XSERVO vdd vcc 0 iref d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 lna_b lna_c lna_e run off vddd servo_analog
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

* current injection into the core side of the OTA output probe
IINJECT 0 xservo.bias dc 0 ac 0

* Tie every node to ground through 1 Tohm. Without it the first Newton step meets a singular
* matrix in the R_BR chain and the HBT thermal nodes return NaN at the slow corner.
.option rshunt=1e12

.control
* code 0: inject a voltage in series with the probe
alter v.xservo.vprobe acmag = 1
alter iinject acmag = 0
ac dec 40 1k 1g
let v1 = v(xservo.bias)
let i1 = i(v.xservo.vprobe)
set first = $curplot

* code 0: inject a current into the core side
alter v.xservo.vprobe acmag = 0
alter iinject acmag = 1
ac dec 40 1k 1g
let v1 = {$first}.v1
let i1 = {$first}.i1
let v2 = v(xservo.bias)
let i2 = i(v.xservo.vprobe)

* code 0: combine the two runs
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db = 0 fall = last
meas ac phase_at find loop_phase at = crossover
let fc = crossover / 1e6
let pm = 180 + phase_at
set fc0 = "$&fc"
set pm0 = "$&pm"
set wr_singlescale
set wr_vecnames
wrdata loop_code0.txt loop_db loop_phase

* code 63: inject a voltage in series with the probe
alter vselect dc = 1
alter v.xservo.vprobe acmag = 1
alter iinject acmag = 0
ac dec 40 1k 1g
let v1 = v(xservo.bias)
let i1 = i(v.xservo.vprobe)
set first = $curplot

* code 63: inject a current into the core side
alter v.xservo.vprobe acmag = 0
alter iinject acmag = 1
ac dec 40 1k 1g
let v1 = {$first}.v1
let i1 = {$first}.i1
let v2 = v(xservo.bias)
let i2 = i(v.xservo.vprobe)

* code 63: combine the two runs
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db = 0 fall = last
meas ac phase_at find loop_phase at = crossover
let fc = crossover / 1e6
let pm = 180 + phase_at
set fc63 = "$&fc"
set pm63 = "$&pm"
wrdata loop_code63.txt loop_db loop_phase

* worst code
let pm_min = $pm0
if $pm63 < $pm0
  let pm_min = $pm63
end
echo "crossover_code0_mhz = $fc0"
echo "crossover_code63_mhz = $fc63"
echo "pm_code0_deg = $pm0"
echo "pm_code63_deg = $pm63"
echo "pm_min_deg = $&pm_min"
.endc
.end
