* startup: bias block from a supply ramp, zero initial conditions, 10 us and 10 ms ramps

.param tramp=10u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xbias 0 0 0 0 d4 vtune vtail vcas vbn vbp vbias vcm vdd 0 bias
rcode d4 vdd 1k

* estimated gate and wire loads of eight OTAs, three CMFB and three scalers (vtune: two 0.16 pF PMOS gates an OTA)
xlt vtune 0 cparasitic c=2.8p
xla vtail 0 cparasitic c=2p
xlb vbias 0 cparasitic c=300f
xlc vcas 0 cparasitic c=500f
xln vbn 0 cparasitic c=500f
xlp vbp 0 cparasitic c=500f
xlm vcm 0 cparasitic c=1p

* I_S probe, a copy of the vbn diode
xprobe probe vbn 0 0 sg13_lv_nmos w=1u l=4u
vprobe vdd probe 0

.control
set num_threads=1
save vtune vcm i(vprobe)

* fast ramp
tran 20n 300u 0 100n uic
let is = i(vprobe)
let n = length(time) - 1
let vt_end = vtune[n]
let vc_end = vcm[n]
let is_end = is[n]
let d1 = abs(vtune / vt_end - 1)
let d2 = abs(vcm / vc_end - 1)
let d3 = abs(is / is_end - 1)
let d12 = (d1 + d2 + abs(d1 - d2)) / 2
let dev = (d12 + d3 + abs(d12 - d3)) / 2
meas tran tlast when dev=0.02 cross=last
let settle_fast_us = (tlast - 10e-6) * 1e6
if is_end < 0.25e-6
  let settle_fast_us = 1e6
end
if settle_fast_us < 0
  let settle_fast_us = 0
end
echo "is_end_ua = $&is_end"
echo "settle_fast_us = $&settle_fast_us"
set fast = "$&settle_fast_us"

* slow ramp
alterparam tramp=10m
reset
tran 1u 10.3m 0 2u uic
let is = i(vprobe)
let n = length(time) - 1
let vt_end = vtune[n]
let vc_end = vcm[n]
let is_end = is[n]
let d1 = abs(vtune / vt_end - 1)
let d2 = abs(vcm / vc_end - 1)
let d3 = abs(is / is_end - 1)
let d12 = (d1 + d2 + abs(d1 - d2)) / 2
let dev = (d12 + d3 + abs(d12 - d3)) / 2
meas tran tlast when dev=0.02 cross=last
let settle_slow_us = (tlast - 10e-3) * 1e6
if is_end < 0.25e-6
  let settle_slow_us = 1e6
end
if settle_slow_us < 0
  let settle_slow_us = 0
end
echo "settle_slow_us = $&settle_slow_us"

let settle_us = settle_slow_us
if $fast > settle_slow_us
  let settle_us = $fast
end
echo "settle_us = $&settle_us"
.endc
.end
