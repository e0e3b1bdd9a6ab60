* idle: supply current of nano-scaler after start-up, calibration done and the logic idle at mid code
.include ../cells/filter.spice
.include ../cells/nano_scaler.spice

* supply ramp, then a long settle before the average
vsupply vdd_src 0 pwl(0 0 50u {vdd})
rsupply vdd_src vdd 0.5

* floating bench references
vref refp_src refn_src 0.1
rrefp refp_src refp 10k
rrefn refn_src refn 10k
vth thp_src thn_src 0.4
rthp thp_src thp 10k
rthn thn_src thn 10k

* input at rest on the IP's vcm
binp inp_src 0 v = v(vcm)
binn inn_src 0 v = v(vcm)
rinp inp_src inp 1k
rinn inn_src inn 1k

* logic idle after done: cal, pol, rst_int, samp and strobe low, code 16
vlow low 0 0
vhigh high 0 {vdd}
rcal low cal 2k
rpol low pol 2k
rrst low rst_int 2k
rsamp low samp 2k
rstb low strobe 2k
rc0 low code0 2k
rc1 low code1 2k
rc2 low code2 2k
rc3 low code3 2k
rc4 high code4 2k

xdut inp inn outp outn refp refn thp thn cal pol rst_int samp strobe
+ code0 code1 code2 code3 code4 cmp vcm vdd 0 nano_scaler
cload_p outp 0 1p
cload_n outn 0 1p

.save i(vsupply) v(vcm)
.tran 0.1u 600u 0 2u uic
.meas tran supply_avg avg i(vsupply) from=400u to=600u
.meas tran supply_current_ua param='-supply_avg * 1e6'
.meas tran vcm_v avg v(vcm) from=400u to=600u
.end
