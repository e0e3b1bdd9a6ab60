comparator: decisions at the 400 mV threshold +-2 mV, decision time and idle current
* Three trials (low, high, low), each a 20 us samp phase with node a reset to vcm, 100 us of
* integration with node a at its test level, and one 2 us strobe.

.include sg13g2_stdcell.spice

.param vcm=0.55
.param overdrive=2m

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* controls through standard-cell buffers, on their own supply
vstrobe strobe_src 0 pwl(0 0 120u 0 120.01u {vdd} 122u {vdd} 122.01u 0
+ 244u 0 244.01u {vdd} 246u {vdd} 246.01u 0 368u 0 368.01u {vdd} 370u {vdd} 370.01u 0)
vsamp samp_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 124u 0 124.01u {vdd} 144u {vdd} 144.01u 0
+ 248u 0 248.01u {vdd} 268u {vdd} 268.01u 0)
rstrobe strobe_src strobe_in 1k
rsamp samp_src samp_in 1k
xbufclk clk strobe_in vdig 0 sg13g2_buf_1
xbufsamp samp samp_in vdig 0 sg13g2_buf_1
xinvsamp sampb samp_in vdig 0 sg13g2_inv_1

* threshold, floating 400 mV about vcm through the bench source impedance
vcm vcm 0 {vcm}
vthp thp_src vcm 0.2
vthn vcm thn_src 0.2
rthp thp_src thp 10k
rthn thn_src thn 10k

* node a, shorted at vcm during samp, then at 400 mV -2, +2 and -2 mV differential
vap ap_src vcm pwl(0 0 20u 0 20.01u {0.2-overdrive/2} 124u {0.2-overdrive/2} 124.01u 0
+ 144u 0 144.01u {0.2+overdrive/2} 248u {0.2+overdrive/2} 248.01u 0
+ 268u 0 268.01u {0.2-overdrive/2})
ean an_src vcm ap_src vcm -1
rap ap_src ap 10k
ran an_src an 10k
cnode ap an 338p
* reset gate of node a, closed with samp as in calibration, wide so node a settles at every corner
xrstn ap samp an 0 sg13_lv_nmos w=10u l=0.13u
xrstp ap sampb an vdd sg13_lv_pmos w=20u l=0.13u
* estimated device and wire capacitance of node a to ground
capg ap 0 300f
cang an 0 300f

* idle low, calibration running
xdut clk samp 0 ap an thp thn outp outn vdd 0 comparator
* the logic input buffer
xbufout cmp outp vdig 0 sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(outp) v(outn) i(vdd)
tran 20n 372u
meas tran first_low find v(outp) at=123.5u
meas tran high find v(outp) at=247.5u
meas tran second_low find v(outp) at=371.5u
meas tran clk_rise when v(clk)=0.6 rise=2
meas tran outp_rise when v(outp)=0.6 rise=1 from=244u
meas tran idle_current avg i(vdd) from=160u to=240u
let decides_high = high gt 0.6
let decides_low = (first_low lt 0.6) & (second_low lt 0.6)
let decision_ns = (outp_rise - clk_rise) * 1e9
let idle_na = -idle_current * 1e9
echo "decides_high = $&decides_high"
echo "decides_low = $&decides_low"
echo "decision_ns = $&decision_ns"
echo "idle_na = $&idle_na"
.endc
.end
