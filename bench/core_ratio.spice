Replica-to-LNA current ratio of the core
.include netlist/core.spice

* Collectors at the VCC rail, LNA emitter through the test load's 0.15 ohm return
VRAIL vcc 0 {vcc}
VREPLICA vcc vcol 0
VLNA vcc lna_c 0
RRETURN lna_e 0 0.15

* OTA output stand-in, swept
VBIAS bias 0 0.8

XCORE bias tap rbase vcol lna_b lna_c lna_e 0 core

.control
* Sweep the base feed and read the LNA current where the replica carries codes 0 and 63
echo "core_ratio: sweeping BIAS"
dc vbias 0.5 1.4 0.5m
meas dc lna_low find i(vlna) when i(vreplica)=10u
meas dc lna_full find i(vlna) when i(vreplica)=200u
let ratio_low = lna_low / 10u
let ratio_full = lna_full / 200u
let error_low = 100 * abs(ratio_low / 25 - 1)
let error_full = 100 * abs(ratio_full / 25 - 1)
let ratio_error_pct = (error_low gt error_full) * error_low + (error_low le error_full) * error_full
echo "ratio_low = $&ratio_low"
echo "ratio_full = $&ratio_full"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
