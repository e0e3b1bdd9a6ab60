* scaler_ac: differential impedance of scaler_c1 at rest and with +-210 mV of DC offset a side

* bias through the bias cell at code 16, on its own supply so that idd_ua is the scaler's
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcode4 d4 0 {vdd}
xbias 0 0 0 0 d4 vtune vtail vcas vbn vbp vbias vcm vddb 0 bias

* inputs held at vcm plus an offset through 1e6 H, so the DC path stays out of the AC measurement.
* vcm is read through a buffer, as the CMFB's gates read it in the filter, so it carries no DC current.
ecm cm 0 vcm 0 1
vinp dcp cm 0
vinn dcn cm 0
lp dcp inp 1e6
ln dcn inn 1e6

* OTA outputs and CMFB input on each node
xcpp inp 0 cparasitic c=0.5p
xcpn inn 0 cparasitic c=0.5p

* reset gate off
vrst rst 0 0
rrstb vddb rstb 10k

iac inn inp dc 0 ac 1
xdut inp inn rst rstb vbn vbp vcas vdd 0 scaler_c1

.control
save inp inn vcm vdd#branch vinp#branch vinn#branch
* offset 0.21 V a side
set high = 0.21
set low = -0.21

op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let idd = -i(vdd) * 1e6
let error = (i(vinp) - i(vinn)) * 1e9
let common = (i(vinp) + i(vinn)) * 1e9 / 2
echo "idd_ua = $&idd"
echo "dc_error_diff_na = $&error"
echo "dc_error_common_na = $&common"

ac dec 20 1 10meg
let z = (v(inp) - v(inn)) / 1
wrdata z_rest.txt z

alter vinp dc = $high
alter vinn dc = $low
ac dec 20 1 10meg
let z = (v(inp) - v(inn)) / 1
wrdata z_pos.txt z

alter vinp dc = $low
alter vinn dc = $high
ac dec 20 1 10meg
let z = (v(inp) - v(inn)) / 1
wrdata z_neg.txt z
.endc

.end
