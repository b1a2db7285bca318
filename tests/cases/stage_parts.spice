* stage with two Cn parts a side and three Ce parts
.subckt case_stage bp bn cp cn ib isense vdd vss
XQP1 cp bp ep vss npn13G2 Nx=1
XQN1 cn bn en vss npn13G2 Nx=1
XCNP1 bp cn cap_cmim w=1.19u l=1.19u
XCNP2 bp cn cap_cmim w=1.19u l=1.19u
XCNN1 bn cp cap_cmim w=1.19u l=1.19u
XCNN2 bn cp cap_cmim w=1.19u l=1.19u
XCE1 ep en cap_cmim w=6.2u l=6.2u
XCE2 ep en cap_cmim w=6.2u l=6.2u
XCE3 ep en cap_cmim w=6.2u l=6.2u
XMTP ep ib vss vss sg13_lv_nmos w=80u l=0.13u ng=32
XMTN en ib vss vss sg13_lv_nmos w=80u l=0.13u ng=32
.ends case_stage
