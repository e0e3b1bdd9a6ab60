* a mirror pair for the sensitivity tests
.subckt pair in out vdd vss
xm1 in in vss vss sg13_lv_nmos w=4u l=2u ng=2
xm2 out in vss vss sg13_lv_nmos
+ w=4u l=2u ng=2
xp1 out bias vdd vdd sg13_lv_pmos w=1.5u l=6u
xr1 bias vss vss rppd w=0.5u l=10u
.ends pair
