* Two-device stand-in for the hv stress include writer

* resistor stand-in for the kit's hv device, for this case only
.subckt sg13_hv_nmos d g s b w=1u l=1u
RDS d s 1meg
RGS g s 1meg
RBS b s 1meg
.ends sg13_hv_nmos

.subckt inner D G S
XM2 D G S S sg13_hv_nmos w=1u l=1u
.ends inner

.subckt servo_analog A B C
XM1 A B B B sg13_hv_nmos w=1u l=1u
XSTAGE C A B inner
.ends servo_analog
