* scaler_step: scaler_c1 on a high-impedance node, differential current kick

vdd vdd 0 {vdd}

* bias at code 16
vcode4 d4 0 {vdd}
xbias 0 0 0 0 d4 vtune vtail vcas vbn vbp vbias vcm vdd 0 bias

* Inputs held at vcm through 1e6 H only, so above a few Hz each node is 4.5 pF and the scaler,
* like a ladder node with its OTA outputs and CMFB input.
ecm cm 0 vcm 0 1
lp cm inp 1e6
ln cm inn 1e6
cp inp 0 4.5p
cn inn 0 4.5p

* reset gate off
vrst rst 0 0
rrstb vdd rstb 10k

* 50 nA for 1 us
ikick inp inn pulse(0 50n 5u 10n 10n 1u 1)
xdut inp inn rst rstb vbn vbp vcas vdd 0 scaler_c1

.control
save inp inn xdut.srca xdut.srcb
tran 20n 35u 0 100n
let vd = v(inp) - v(inn)

* first response against 20 to 30 us after the kick
meas tran first_max max vd from=5u to=15u
meas tran first_min min vd from=5u to=15u
meas tran late_max max vd from=25u to=35u
meas tran late_min min vd from=25u to=35u
let first_pp_mv = (first_max - first_min) * 1000
let ring_ratio = (late_max - late_min) / (first_max - first_min)

* followers back at rest
meas tran srca_rest find v(xdut.srca) at=4.9u
meas tran srcb_rest find v(xdut.srcb) at=4.9u
meas tran srca_end find v(xdut.srca) at=35u
meas tran srcb_end find v(xdut.srcb) at=35u
let collapsed = (abs(srca_end - srca_rest) gt 0.1) or (abs(srcb_end - srcb_rest) gt 0.1)

echo "first_pp_mv = $&first_pp_mv"
echo "ring_ratio = $&ring_ratio"
echo "collapsed = $&collapsed"
.endc

.end
