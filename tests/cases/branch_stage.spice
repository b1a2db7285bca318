* branch_stage, a stage as Magic writes it, cut down: one P and N pair, a Cn stack a side, one Ce part
.subckt branch_stage bp bn cp cn ib isense vdd vss
X0 cp bp ep vss npn13g2 nx=1
X1 cn bn en vss npn13g2 nx=1
X2 bp net_1 cap_cmim l=1.39u w=1.39u
X3 cn net_1 cap_cmim l=1.39u w=1.39u
X4 bn net_2 cap_cmim l=1.39u w=1.39u
X5 cp net_2 cap_cmim l=1.39u w=1.39u
X6 ep en cap_cmim l=3.31u w=3.31u
X7 ep ib vss vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u
+ pre_layout=0
X8 en ib vss vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
Cw0 bp cn 4.0377e-16
Cw1 net_1 vss 2e-16
Cw2 ep en 3.7791e-15
.ends branch_stage
