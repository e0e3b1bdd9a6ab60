* scaler_c1 in the form that layout extraction writes: numbered devices, split fingers, dummies
.subckt scaler_c1 inp inn rst rstb vbn vbp vcas vdd vss
X0 net_1 net_2 vss rppd l=93.75u w=0.5u
X1 vss gr srcr vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=5u
X2 vdd vdd vdd vdd sg13_lv_pmos w=2u l=1u
X3 srca rst srcb vss sg13_lv_nmos w=4u l=0.5u
X4 in1a inp
+ repa vss sg13_lv_nmos w=2u l=2u
* a comment between devices
X5 vss vss vss vss sg13_lv_nmos w=0.5u l=5u
X6 vc3 vdd cap_cmim l=20u w=20u
X7 drna vbp vdd vdd sg13_lv_pmos w=7u l=8u
.ends scaler_c1
