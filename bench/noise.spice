Servo bias noise at the LNA base at 600 MHz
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
VRF rfin 0 dc 0 ac 1

* Tie every node to ground through 1 Tohm. Without it the first Newton step meets a singular
* matrix in the R_BR chain and the HBT thermal nodes return NaN at the slow corner.
.option rshunt=1e12

.control

* noise at code 0, every device kept
noise v(lna_b) vrf lin 1 600meg 600meg 1
print all > noise_code0.txt
let total0 = onoise_spectrum * 1e9
set total_code0 = "$&total0"

* noise at code 63
alter vselect dc = 1
noise v(lna_b) vrf lin 1 600meg 600meg 1
print all > noise_code63.txt
let total63 = onoise_spectrum * 1e9
echo "onoise_code0_nv = $total_code0"
echo "onoise_code63_nv = $&total63"
.endc
.end
