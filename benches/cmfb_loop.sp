* cmfb_loop: common-mode loops of nodes a and b, each broken at its cmfb net by double injection

vdd vdd 0 {vdd}
xbias 0 0 0 0 vdd_code vtune vtail vcas vbn vbp vbias vcm vdd 0 bias
rcode vdd_code vdd 1k

* node a: Gin (two units), Gaa and Gba. Gaa takes its inputs from node a as in the filter, so the
* scaler's differential DC error cannot push one side of node a against its rail.
xgin1 vcm vcm ap an cmfba vtail vtune vcas vdd 0 ota
xgin2 vcm vcm ap an cmfba vtail vtune vcas vdd 0 ota
xgaa ap an an ap cmfba vtail vtune vcas vdd 0 ota
xgba vcm vcm an ap cmfba vtail vtune vcas vdd 0 ota
xcma ap an vcm cmfbdrva vbias vdd 0 cmfb

* node b: Gab and Gcb, the loop with the fewest OTA outputs. Gcb takes its inputs from node b, which
* at low frequency stands for the loop through node c (a conductance G across node b).
xgab vcm vcm bp bn cmfbb vtail vtune vcas vdd 0 ota
xgcb bp bn bn bp cmfbb vtail vtune vcas vdd 0 ota
xcmb bp bn vcm cmfbdrvb vbias vdd 0 cmfb

* scalers across the nodes, reset open
xsca ap an rst rstb vbn vbp vcas vdd 0 scaler_c1
xscb bp bn rst rstb vbn vbp vcas vdd 0 scaler_c2
rrst rst 0 1k
rrstb rstb vdd 1k
xwap ap 0 cparasitic c=60f
xwan an 0 cparasitic c=60f
xwbp bp 0 cparasitic c=40f
xwbn bn 0 cparasitic c=40f
xwcma cmfba 0 cparasitic c=20f
xwcmb cmfbb 0 cparasitic c=20f

* The nodes sit at GOhm levels at ss_cold, and with four OTA outputs on node a no operating point
* converged at reltol=1e-4 without ngspice's transient fallback. The default 1e-3 lets source stepping
* converge, and the loop figures at tt move by less than 0.1 deg.
.options reltol=1e-3

* loop breaks: vinj in series, iinj into the CMFB side
vinja cmfba cmfbdrva dc 0 ac 0
iinja 0 cmfbdrva dc 0 ac 0
vinjb cmfbb cmfbdrvb dc 0 ac 0
iinjb 0 cmfbdrvb dc 0 ac 0

.control
set num_threads=1
save ap an bp bn vcm cmfba cmfbdrva cmfbb cmfbdrvb i(vinja) i(vinjb)
op
let cm_offset_mv = ((v(ap) + v(an)) / 2 - v(vcm)) * 1000
let cm_offset_b_mv = ((v(bp) + v(bn)) / 2 - v(vcm)) * 1000
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_offset_b_mv = $&cm_offset_b_mv"

* node a
alter vinja ac=1
ac dec 20 1 1g
let tv = -v(cmfbdrva) / v(cmfba)
alter vinja ac=0
alter iinja ac=1
ac dec 20 1 1g
let iforward = -i(vinja)
let ti = (1 - iforward) / iforward
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
echo "dc_loop_gain_db = $&dc_gain_db"
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf_hz
let margin_a = 180 + phase_at_ugf
echo "phase_margin_a_deg = $&margin_a"
set margin_a = "$&margin_a"
alter iinja ac=0

* node b
alter vinjb ac=1
ac dec 20 1 1g
let tv = -v(cmfbdrvb) / v(cmfbb)
alter vinjb ac=0
alter iinjb ac=1
ac dec 20 1 1g
let iforward = -i(vinjb)
let ti = (1 - iforward) / iforward
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_b_hz when loop_db=0 fall=1
meas ac phase_at_ugf_b find loop_deg at=ugf_b_hz
let margin_b = 180 + phase_at_ugf_b
echo "phase_margin_b_deg = $&margin_b"

let phase_margin_deg = margin_b
if $margin_a < margin_b
  let phase_margin_deg = $margin_a
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
