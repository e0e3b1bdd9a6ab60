* fvf_loop: follower loop of scaler_c1 half a, broken at the level-shifted gate node

* bias through the bias cell at code 16, on its own supply so that idd_ua is the scaler's
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcode4 d4 0 {vdd}
xbias 0 0 0 0 d4 vtune vtail vcas vbn vbp vbias vcm vddb 0 bias
* inputs held at vcm by ideal sources, so the loop under test is the local one and not the node's
* vcm is read through a buffer, as the CMFB's gates read it in the filter, so it carries no DC current
ecm cm 0 vcm 0 1
vinp inp cm 0
vinn inn cm 0
xcpp inp 0 cparasitic c=0.5p
xcpn inn 0 cparasitic c=0.5p
vrst rst 0 0
rrstb vddb rstb 10k
xdut inp inn rst rstb vbn vbp vcas vdd 0 scaler_c1

* The loop needs a series source inside the cell, so the control section copies scaler_c1 from
* this run's cells.spice into scaler_c1_loop, with the gates of M2a and M4a moved to their own
* port, and runs Middlebrook's double injection on that copy under this run's header.
.control
shell sh -c "sed -e '/^.subckt scaler_c1 /,/^.ends scaler_c1/!d' -e 's/^.subckt scaler_c1 /.subckt scaler_c1_loop gatea loopa /' -e 's/^.ends scaler_c1/.ends scaler_c1_loop/' -e '/^xm[24]a /s/ gatea / loopa /' cells.spice > loop_cell.spice"
shell sh -c "sed -n '1,/^.include cells.spice/p' run.sp > loop.sp"
shell sh -c "echo '.include loop_cell.spice' >> loop.sp"
shell sh -c "sed -n '/^vdd /,/^rrstb /p' run.sp >> loop.sp"
shell sh -c "echo 'xloop gate loop inp inn rst rstb vbn vbp vcas vdd 0 scaler_c1_loop' >> loop.sp"
shell sh -c "echo 'vinj loop gate dc 0 ac 0' >> loop.sp"
shell sh -c "echo 'iinj 0 gate dc 0 ac 0' >> loop.sp"
shell sh -c "echo '.end' >> loop.sp"
source loop.sp
save gate loop vinj#branch

alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 100meg
let tv = -v(gate) / v(loop)

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 100meg
let ti = -(1 + ac2.i(vinj)) / ac2.i(vinj)

let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = db(t)
let phase = 180 / pi * cph(t)
meas ac unity when mag = 0 fall = 1
meas ac phase_at find phase when mag = 0 fall = 1
let pm = 180 + phase_at
echo "phase_margin_deg = $&pm"
echo "unity_gain_hz = $&unity"
* loop gain where the scaler must hold its phase: its error goes as 1/T
meas ac gain_3k_db find mag at=3k
meas ac gain_20k_db find mag at=20k
echo "loop_gain_3k_db = $&gain_3k_db"
echo "loop_gain_20k_db = $&gain_20k_db"
wrdata loop_gain.txt t
.endc

.end
