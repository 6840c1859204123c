Servo start-up on a 10 us supply ramp
.include netlist/servo_bias.spice
.include bench/lna_load.spice

* supply ramp, collector and logic rails already on
VSUPPLY vdd_source 0 pwl(0 0 10u {vdd})
RSUPPLY vdd_source vdd 0.5
VCOLLECTOR vcc 0 {vcc}
VLOGIC vddd 0 {vddd}
IREFERENCE iref 0 10u
RREFERENCE iref 0 1g
CREFERENCE iref 0 1p

* IP's own VCC current, apart from the LNA collector
VSENSECC vcc vcc_ip 0

* switch gates through the logic's drive impedance, code 63
VDTRUE dtrue 0 {vddd}
VDCOMP dcomp 0 0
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

XSERVO vdd vcc_ip 0 iref d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 lna_b lna_c lna_e run off vddd servo_analog
XLOAD lna_b lna_c lna_e vcc rfin 0 lna_load
VRF rfin 0 0

.control
save v(vdd) v(xservo.vcol) v(xservo.dacout) v(xservo.hold) v(lna_b) i(v.xload.vsense) i(vsensecc) i(vsupply)

.include bench/hv/ramp_save.inc

* ramp at code 63
tran 20n 30u
meas tran vcol_peak max v(xservo.vcol)
meas tran dacout_peak max v(xservo.dacout)
meas tran t_vcc when v(vdd) = 1.2 rise = 1
meas tran icc_in max i(vsensecc) from = 0 to = t_vcc
meas tran icc_out min i(vsensecc)
meas tran current avg i(v.xload.vsense) from = 28u to = 30u
meas tran ilna_peak max i(v.xload.vsense)
let ilna_peak_ma = ilna_peak * 1e3
let error = 100 * abs(current / 5e-3 - 1)
let icc_in_ua = icc_in * 1e6
let icc_out_ua = -icc_out * 1e6

* largest voltage across any hv device pair
.include bench/hv/ramp_pairs.inc
echo "vcol_peak_v = $&vcol_peak"
echo "dacout_peak_v = $&dacout_peak"
echo "icc_in_below_vcc_ua = $&icc_in_ua"
echo "icc_out_max_ua = $&icc_out_ua"
echo "ilna_peak_ma = $&ilna_peak_ma"
echo "error_pct = $&error"
echo "hv_max_v = $&hv_max"
echo "hv_max_pair: $hv_max_pair"
echo "hv_gate_max_v = $&hv_gate_max"
echo "hv_gate_max_pair: $hv_gate_max_pair"
.endc
.end
