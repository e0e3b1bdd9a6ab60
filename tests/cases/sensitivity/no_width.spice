* a device without w, written wrong on purpose
.subckt no_width a b vss
xm1 a b vss vss sg13_lv_nmos l=2u
.ends no_width
