* nano-scaler top: filter, bias, comparator and the standard-cell drivers of the calibration controls

.subckt nano_scaler inp inn outp outn refp refn thp thn cal pol rst_int samp strobe
+ code0 code1 code2 code3 code4 cmp vcm vdd vss

* control drivers
xbcal cal_on cal vdd vss sg13g2_buf_2
xical cal_off cal_on vdd vss sg13g2_inv_2
xbpol pol_on pol vdd vss sg13g2_buf_1
xipol pol_off pol_on vdd vss sg13g2_inv_1
xbrst rst_on rst_int vdd vss sg13g2_buf_2
xirst rst_off rst_on vdd vss sg13g2_inv_2
xbsamp samp_on samp vdd vss sg13g2_buf_1
xbstb strobe_on strobe vdd vss sg13g2_buf_1
xbd0 d0 code0 vdd vss sg13g2_buf_1
xbd1 d1 code1 vdd vss sg13g2_buf_1
xbd2 d2 code2 vdd vss sg13g2_buf_1
xbd3 d3 code3 vdd vss sg13g2_buf_1
xbd4 d4 code4 vdd vss sg13g2_buf_1

xbias d0 d1 d2 d3 d4 vtune vtail vcas vbn vbp vbias vcm vdd vss bias

xfilter inp inn outp outn refp refn thp thn ap an cthp cthn cal_on cal_off pol_on pol_off rst_on rst_off
+ vtune vtail vcas vbn vbp vbias vcm vdd vss filter

xcomp strobe_on samp_on cal_off ap an cthp cthn decision decision_b vdd vss comparator
xbcmp cmp decision vdd vss sg13g2_buf_1
.ends nano_scaler
