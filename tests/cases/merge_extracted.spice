* stand-in for a netlist that Magic extracted
.subckt stage VDD GND IN OUT BIAS
X0 OUT BIAS VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=3u pre_layout=0
X1 VDD BIAS OUT VDD sg13_hv_pmos ad=0p pd=0u as=0.38p ps=2.38u w=2u l=3u pre_layout=0
X2 OUT BIAS VDD VDD sg13_hv_pmos ad=0.38p pd=2.38u as=1.02p ps=6.98u w=2u l=3u pre_layout=0
X3 OUT BIAS VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=4u l=3u pre_layout=0
X4 OUT IN GND GND sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X5 VDD VDD VDD VDD sg13_hv_pmos ad=1n pd=5m as=0 ps=0 w=60u l=3u pre_layout=0
X6 VDD VDD VDD VDD sg13_hv_pmos ad=0 pd=0 as=0 ps=0 w=60u l=3u pre_layout=0
X7 IN BIAS GND rppd l=10u w=1u b=0
Cw0 OUT GND 1.5e-15
Rfloat0 net_1 0 1e15
.ends stage
