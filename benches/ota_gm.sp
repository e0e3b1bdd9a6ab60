* ota_gm: OTA transconductance at DAC codes 0, 16 and 31, output resistance at code 16

vdd vdd 0 {vdd}

* code bits through 1 kOhm, one bias block a code
vhi hi 0 {vdd}
vlo lo 0 0
rc0a d0_0 lo 1k
rc0b d1_0 lo 1k
rc0c d2_0 lo 1k
rc0d d3_0 lo 1k
rc0e d4_0 lo 1k
rc16a d0_16 lo 1k
rc16b d1_16 lo 1k
rc16c d2_16 lo 1k
rc16d d3_16 lo 1k
rc16e d4_16 hi 1k
rc31a d0_31 hi 1k
rc31b d1_31 hi 1k
rc31c d2_31 hi 1k
rc31d d3_31 hi 1k
rc31e d4_31 hi 1k

xb0 d0_0 d1_0 d2_0 d3_0 d4_0 vtune0 vtail0 vcas0 vbn0 vbp0 vbias0 vcm0 vdd 0 bias
xb16 d0_16 d1_16 d2_16 d3_16 d4_16 vtune16 vtail16 vcas16 vbn16 vbp16 vbias16 vcm16 vdd 0 bias
xb31 d0_31 d1_31 d2_31 d3_31 d4_31 vtune31 vtail31 vcas31 vbn31 vbp31 vbias31 vcm31 vdd 0 bias

* OTA and its CMFB, inputs at vcm with 1 V ac differential
* The outputs meet through 0 V sources at a node that only the CMFB holds, so the output common mode
* is closed as in the filter. Held at a copy of vcm instead, the cmfb net had no DC path and the
* operating point at ss_cold fell back to a transient one.
vip0 inp0 vcm0 dc 0 ac 0.5
vin0 inn0 vcm0 dc 0 ac 0.5 180
vop0 outp0 hold0 0
von0 outn0 hold0 0
xota0 inp0 inn0 outp0 outn0 cmfb0 vtail0 vtune0 vcas0 vdd 0 ota
xcm0 outp0 outn0 vcm0 cmfb0 vbias0 vdd 0 cmfb

vip16 inp16 vcm16 dc 0 ac 0.5
vin16 inn16 vcm16 dc 0 ac 0.5 180
vop16 outp16 hold16 0
von16 outn16 hold16 0
xota16 inp16 inn16 outp16 outn16 cmfb16 vtail16 vtune16 vcas16 vdd 0 ota
xcm16 outp16 outn16 vcm16 cmfb16 vbias16 vdd 0 cmfb

vip31 inp31 vcm31 dc 0 ac 0.5
vin31 inn31 vcm31 dc 0 ac 0.5 180
vop31 outp31 hold31 0
von31 outn31 hold31 0
xota31 inp31 inn31 outp31 outn31 cmfb31 vtail31 vtune31 vcas31 vdd 0 ota
xcm31 outp31 outn31 vcm31 cmfb31 vbias31 vdd 0 cmfb

.control
set num_threads=1
save vtune0 vtune16 vtune31 vcm16 i(vop0) i(von0) i(vop16) i(von16) i(vop31) i(von31) i(vdd)
op
let vtune_16 = v(vtune16)
let vcm_16 = v(vcm16)
let idc_p16 = i(vop16)
print vtune_16 v(vtune0) v(vtune31) vcm_16 idc_p16
ac lin 1 1 1
let g0 = mag(i(von0) - i(vop0)) / 2
let g16 = mag(i(von16) - i(vop16)) / 2
let g31 = mag(i(von31) - i(vop31)) / 2
let g16_us = real(g16) * 1e6
let tune_low_pct = (real(g0) / real(g16) - 1) * 100
let tune_high_pct = (real(g31) / real(g16) - 1) * 100
echo "g16_us = $&g16_us"
echo "tune_low_pct = $&tune_low_pct"
echo "tune_high_pct = $&tune_high_pct"

* output resistance, 1 V ac differential on the held outputs of the code-16 OTA
alter @vip16[acmag] = 0
alter @vin16[acmag] = 0
alter @vop16[acmag] = 0.5
alter @von16[acmag] = 0.5
alter @von16[acphase] = 180
ac lin 1 1 1
let gout = mag(i(vop16) - i(von16)) / 2
let rout_mohm = 1 / real(gout) / 1e6
echo "rout_mohm = $&rout_mohm"
.endc
.end
