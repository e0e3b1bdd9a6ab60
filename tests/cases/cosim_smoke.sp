cal_sar in d_cosim: full calibration against a stand-in comparator
* Run from the project root after tools/build_cosim.sh: ngspice -b tests/cases/cosim_smoke.sp
* The stand-in says crossed above code 11 in pass 1 and above code 13 in pass 2,
* so the pass codes are 11 and 13 and the final code is 12.

.param vdd=1.2
vdd vdd 0 {vdd}

* clock, reset and comparator into the logic
vclk clk_src 0 pulse(0 {vdd} 1u 10n 10n 990n 2u)
rclk clk_src clk 1k
cclk clk 0 20f
vrst rst_src 0 pwl(0 0 10u 0 10.01u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 20f

* stand-in comparator: high when node a would cross, for either polarity
bcmp cmp_src 0 v = {vdd} * (v(pol) > {vdd/2} ? (v(code_value) < 13.5) : (v(code_value) > 11.5))
rcmp cmp_src cmp 1k
ccmp cmp 0 20f

* logic
abridge_in [clk rst_n cmp] [d_clk d_rst_n d_cmp] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

alogic [d_clk d_rst_n d_cmp]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_cal d_pol d_rst_int d_samp d_strobe
+  d_pass1_4 d_pass1_3 d_pass1_2 d_pass1_1 d_pass1_0 d_pass2_4 d_pass2_3 d_pass2_2 d_pass2_1 d_pass2_0]
+ cal_sar
.model cal_sar d_cosim(simulation="build/cosim/cal_sar_cosim.so" delay=1n)

abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_cal d_pol d_rst_int d_samp d_strobe
+  d_pass1_4 d_pass1_3 d_pass1_2 d_pass1_1 d_pass1_0 d_pass2_4 d_pass2_3 d_pass2_2 d_pass2_1 d_pass2_0]
+ [code4 code3 code2 code1 code0 done cal pol rst_int samp strobe
+  pass1_4 pass1_3 pass1_2 pass1_1 pass1_0 pass2_4 pass2_3 pass2_2 pass2_1 pass2_0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10n t_fall=10n)

* code as a number, for the stand-in and the printout
bcode code_value 0 v = 16*(v(code4) > {vdd/2}) + 8*(v(code3) > {vdd/2}) + 4*(v(code2) > {vdd/2})
+ + 2*(v(code1) > {vdd/2}) + (v(code0) > {vdd/2})
bpass1 pass1_value 0 v = 16*(v(pass1_4) > {vdd/2}) + 8*(v(pass1_3) > {vdd/2}) + 4*(v(pass1_2) > {vdd/2})
+ + 2*(v(pass1_1) > {vdd/2}) + (v(pass1_0) > {vdd/2})
bpass2 pass2_value 0 v = 16*(v(pass2_4) > {vdd/2}) + 8*(v(pass2_3) > {vdd/2}) + 4*(v(pass2_2) > {vdd/2})
+ + 2*(v(pass2_1) > {vdd/2}) + (v(pass2_0) > {vdd/2})

.control
set num_threads=1
save code_value pass1_value pass2_value done cal rst_int samp strobe pol
tran 100n 3.9m
meas tran final_code find v(code_value) at=3.85m
meas tran pass1 find v(pass1_value) at=3.85m
meas tran pass2 find v(pass2_value) at=3.85m
meas tran done_level find v(done) at=3.85m
meas tran cal_level find v(cal) at=3.85m
meas tran done_time when v(done)=0.6 rise=1
* comparisons use gt and eq, since '>' redirects output in a control block
let done_flag = done_level gt 0.6
let cal_flag = cal_level gt 0.6
let done_us = done_time * 1e6
let expected = (final_code eq 12) & (pass1 eq 11) & (pass2 eq 13) & done_flag & (cal_flag eq 0)
echo "final_code = $&final_code"
echo "pass1_code = $&pass1"
echo "pass2_code = $&pass2"
echo "done = $&done_flag"
echo "done_time_us = $&done_us"
echo "expected_result = $&expected"
.endc
.end
