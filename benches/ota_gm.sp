* ota_gm: OTA transconductance at DAC codes 0, 16 and 31, output resistance at code 16

vdd vdd 0 {vdd}

* code bits through 1 kOhm, set per run below
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}
rc0 d0 b0 1k
rc1 d1 b1 1k
rc2 d2 b2 1k
rc3 d3 b3 1k
rc4 d4 b4 1k

xb d0 d1 d2 d3 d4 vtune vtail vcas vbn vbp vbias vcm vdd 0 bias

* OTA and its CMFB, inputs at vcm with 1 V ac differential
* The outputs meet through 0 V sources at a node that only the CMFB holds, so the output common mode
* is closed as in the filter. Held at a copy of vcm instead, the cmfb net had no DC path and the
* operating point at ss_cold fell back to a transient one.
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac 0.5 180
vop outp hold 0
von outn hold 0
xota inp inn outp outn cmfb vtail vtune vcas vdd 0 ota
xcm outp outn vcm cmfb vbias vdd 0 cmfb

.control
set num_threads=1
save vtune vcm vdd outp i(vop) i(von)

* one code at a time, since three bias blocks in one matrix made the operating point fragile
op
let vtune_16 = v(vtune)
let vcm_16 = v(vcm)
let idc_p16 = i(vop)
let vhigh = v(vdd)
set vh = "$&vhigh"
print vtune_16 vcm_16 idc_p16
ac lin 1 1 1
let g16 = mag(i(von) - i(vop)) / 2

alter vb4 dc = 0
op
let vtune_0 = v(vtune)
print vtune_0
ac lin 1 1 1
let g0 = mag(i(von) - i(vop)) / 2

alter vb0 dc = $vh
alter vb1 dc = $vh
alter vb2 dc = $vh
alter vb3 dc = $vh
alter vb4 dc = $vh
op
let vtune_31 = v(vtune)
print vtune_31
ac lin 1 1 1
let g31 = mag(i(von) - i(vop)) / 2

let g16_us = real(ac1.g16) * 1e6
let tune_low_pct = (real(ac2.g0) / real(ac1.g16) - 1) * 100
let tune_high_pct = (real(g31) / real(ac1.g16) - 1) * 100
echo "g16_us = $&g16_us"
echo "tune_low_pct = $&tune_low_pct"
echo "tune_high_pct = $&tune_high_pct"

* output resistance, 1 V ac differential on the outputs at code 16
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = 0.5
alter @von[acphase] = 180
ac lin 1 1 1
let gout = mag(i(vop) - i(von)) / 2
let rout_mohm = 1 / real(gout) / 1e6
echo "rout_mohm = $&rout_mohm"

* output floor: node a at vcm - 0.27 V on one side and vcm + 0.27 V on the other, code 16
alter vop dc = -0.27
alter von dc = 0.27
op
let out_low_v = v(outp)
let floor_error_na = (i(vop) - i(von)) / 2 * 1e9
print out_low_v
echo "floor_error_na = $&floor_error_na"
.endc
.end
