* scaler_powerup: the three scalers in the filter after a supply ramp from 0 V, against their operating point
.include ../cells/filter.spice
.include ../cells/nano_scaler.spice

* supply ramp, scaled by start so the operating point below is taken at the full supply
.param start=1
vsupply vdd_src 0 pwl(0 {start*vdd} 1u {start*vdd} 50u {vdd})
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

* logic as the calibration holds it while the supply settles: cal, rst_int and samp high, code 16
vlow low 0 0
vhigh high 0 {vdd}
rcal high cal 2k
rpol low pol 2k
rrst high rst_int 2k
rsamp high samp 2k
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

.control
set num_threads=1
save xdut.xfilter.xsca.hr xdut.xfilter.xsca.drna xdut.xfilter.xsca.srca xdut.xfilter.xsca.gatea
save xdut.xfilter.xscb.hr xdut.xfilter.xscb.drna xdut.xfilter.xscb.srca xdut.xfilter.xscb.gatea
save xdut.xfilter.xscc.hr xdut.xfilter.xscc.drna xdut.xfilter.xscc.srca xdut.xfilter.xscc.gatea

* operating point at the full supply. op_points stays 0 when it fails, and no figure is printed then.
set op_points = 0
op
let points = length(v(xdut.xfilter.xsca.hr))
set op_points = "$&points"
let point = v(xdut.xfilter.xsca.hr)
set op_a_hr = "$&point"
let point = v(xdut.xfilter.xsca.drna)
set op_a_drna = "$&point"
let point = v(xdut.xfilter.xsca.srca)
set op_a_srca = "$&point"
let point = v(xdut.xfilter.xsca.gatea)
set op_a_gatea = "$&point"
let point = v(xdut.xfilter.xscb.hr)
set op_b_hr = "$&point"
let point = v(xdut.xfilter.xscb.drna)
set op_b_drna = "$&point"
let point = v(xdut.xfilter.xscb.srca)
set op_b_srca = "$&point"
let point = v(xdut.xfilter.xscb.gatea)
set op_b_gatea = "$&point"
let point = v(xdut.xfilter.xscc.hr)
set op_c_hr = "$&point"
let point = v(xdut.xfilter.xscc.drna)
set op_c_drna = "$&point"
let point = v(xdut.xfilter.xscc.srca)
set op_c_srca = "$&point"
let point = v(xdut.xfilter.xscc.gatea)
set op_c_gatea = "$&point"

* ramp from 0 V with every node at 0 V, read 250 us after its end
alterparam start=0
reset
tran 0.2u 300u 0 1u uic
let n = length(time) - 1
let powerup_error_mv = 0
let end_a_hr = v(xdut.xfilter.xsca.hr)[n]
let end_a_drna = v(xdut.xfilter.xsca.drna)[n]
let end_a_srca = v(xdut.xfilter.xsca.srca)[n]
let end_a_gatea = v(xdut.xfilter.xsca.gatea)[n]
let end_b_hr = v(xdut.xfilter.xscb.hr)[n]
let end_b_drna = v(xdut.xfilter.xscb.drna)[n]
let end_b_srca = v(xdut.xfilter.xscb.srca)[n]
let end_b_gatea = v(xdut.xfilter.xscb.gatea)[n]
let end_c_hr = v(xdut.xfilter.xscc.hr)[n]
let end_c_drna = v(xdut.xfilter.xscc.drna)[n]
let end_c_srca = v(xdut.xfilter.xscc.srca)[n]
let end_c_gatea = v(xdut.xfilter.xscc.gatea)[n]
echo "sca_hr_v = $&end_a_hr"
echo "scb_hr_v = $&end_b_hr"
echo "scc_hr_v = $&end_c_hr"

* largest distance of the twelve nodes from the operating point
if $op_points > 0
  let distance = abs(end_a_hr - $op_a_hr) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_a_drna - $op_a_drna) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_a_srca - $op_a_srca) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_a_gatea - $op_a_gatea) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_b_hr - $op_b_hr) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_b_drna - $op_b_drna) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_b_srca - $op_b_srca) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_b_gatea - $op_b_gatea) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_c_hr - $op_c_hr) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_c_drna - $op_c_drna) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_c_srca - $op_c_srca) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  let distance = abs(end_c_gatea - $op_c_gatea) * 1000
  if distance > powerup_error_mv
    let powerup_error_mv = distance
  end
  echo "powerup_error_mv = $&powerup_error_mv"
end
.endc
.end
