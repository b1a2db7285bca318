* branch_stage, a stage as Magic writes it, cut down: two Cn parts a side, three Ce parts
.subckt branch_stage bp bn cp cn ib isense vdd vss
X0 cp bp ep vss npn13g2 nx=1
X1 cn bn en vss npn13g2 nx=1
X2 bp cn cap_cmim l=1.19u w=1.19u
X3 ep en cap_cmim l=6.2u w=6.2u
X4 cn bp cap_cmim l=1.19u w=1.19u
X5 bn cp cap_cmim l=1.19u w=1.19u
X6 ep en cap_cmim l=6.2u w=6.2u
X7 bn cp cap_cmim l=1.19u w=1.19u
X8 ep en cap_cmim l=6.2u w=6.2u
X9 ep ib vss vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u
+ pre_layout=0
X10 en ib vss vss sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
Cw0 bp cn 4.0377e-16
Cw1 X2_l vss 1e-18
Cw2 ep en 3.7791e-15
.ends branch_stage
