* scaler_ac: differential impedance of scaler_c1 at rest and with +-210 mV of DC offset a side

* Bias stand-in until cells/bias.spice is checked at code 16: ideal currents into diodes of the
* interface's unit sizes, and a vcm made by the interface's law. The diodes have their own supply so idd_ua is the scaler's.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibn 0 vbn 0.5u
xdn vbn vbn 0 0 sg13_lv_nmos w=1u l=4u
ibp vbp 0 0.5u
xdp vbp vbp vddb vddb sg13_lv_pmos w=2u l=4u
itail 0 vtail 1u
xdt vtail vtail 0 0 sg13_lv_nmos w=2u l=4u
vcasdrop vcas vtail 0.2

* vcm stand-in, the law the bias block follows: V_GS of a unit NMOS diode at I_S plus an rppd
* drop of 0.18 V at I_S
ivcm 0 vcmref 0.5u
xrvcm vcmref vcmdiode 0 rppd w=0.5u l=710u
xdvcm vcmdiode vcmdiode 0 0 sg13_lv_nmos w=1u l=4u
evcm vcm 0 vcmref 0 1

* inputs held at vcm plus an offset through 1e6 H, so the DC path stays out of the AC measurement
vinp dcp vcm 0
vinn dcn vcm 0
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
