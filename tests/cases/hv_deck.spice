Stand-in deck with known terminal voltages
.include hv_netlist.spice

* A peaks at 2 V and dips to -0.5 V as C peaks at 3.1 V
VA a 0 pwl(0 0 1u 2 2u -0.5 3u 0)
VC c 0 pwl(0 0 1u 0 2u 3.1 3u 0)
XSERVO a 0 c servo_analog

.control
.include hv_save.inc
tran 10n 3u
.include hv_pairs.inc
echo "hv_max_v = $&hv_max"
echo "hv_max_pair: $hv_max_pair"
echo "hv_gate_max_v = $&hv_gate_max"
echo "hv_gate_max_pair: $hv_gate_max_pair"
.endc
.end
