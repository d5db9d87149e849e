* pair, extracted by Magic
.subckt pair VDD OUT IN SOURCE
+ VSS
X0 OUT IN SOURCE SOURCE sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.8u pre_layout=0
X1 SOURCE IN OUT SOURCE sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.8u pre_layout=0
X2 OUT IN SOURCE SOURCE sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.8u pre_layout=0
X3 SOURCE VDD VDD VDD sg13_hv_pmos ad=2p pd=10u as=2p ps=10u w=5u l=10u pre_layout=0
X4 VSS IN VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1u pre_layout=0
XC1 OUT VSS cap_cmim w=10u l=10u
Cw0 OUT IN 6.2753e-16
Cw1 SOURCE VSS 1.5e-15
.ends pair
