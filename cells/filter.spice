* nano-scaler ladder: eight OTA units, three CMFB loops, three scalers and the calibration switches

.subckt filter inp inn outp outn refp refn thp thn ap an cthp cthn cal calb pol polb rst rstb
+ vtune vtail vcas vbn vbp vbias vcm vdd vss

* calibration switches
* Gaa inverts, so the bench reference enters swapped and node a ramps positive in the first pass
xsw inp inn ap an bp bn outp outn refn refp thp thn vcm cal calb pol polb rst rstb
+ ginp ginn gaap gaan gabp gabn gbap gban cthp cthn vdd vss calsw

* node a: Gin (two units), Gaa, Gba
xgin1 ginp ginn ap an cmfba vtail vtune vcas vdd vss ota
xgin2 ginp ginn ap an cmfba vtail vtune vcas vdd vss ota
xgaa gaap gaan an ap cmfba vtail vtune vcas vdd vss ota
xgba gbap gban an ap cmfba vtail vtune vcas vdd vss ota
xcma ap an vcm cmfba vbias vdd vss cmfb
xsca ap an rst rstb vbn vbp vcas vdd vss scaler_c1

* node b: Gab, Gcb
xgab gabp gabn bp bn cmfbb vtail vtune vcas vdd vss ota
xgcb outp outn bn bp cmfbb vtail vtune vcas vdd vss ota
xcmb bp bn vcm cmfbb vbias vdd vss cmfb
xscb bp bn rst rstb vbn vbp vcas vdd vss scaler_c2

* node c: Gbc, Gcc
xgbc bp bn outp outn cmfbc vtail vtune vcas vdd vss ota
xgcc outp outn outn outp cmfbc vtail vtune vcas vdd vss ota
xcmc outp outn vcm cmfbc vbias vdd vss cmfb
xscc outp outn rst rstb vbn vbp vcas vdd vss scaler_c1

* estimated wire loads: each ladder node spans four OTA outputs, a scaler and a CMFB
xwap ap vss cparasitic c=60f
xwan an vss cparasitic c=60f
xwbp bp vss cparasitic c=40f
xwbn bn vss cparasitic c=40f
xwcp outp vss cparasitic c=40f
xwcn outn vss cparasitic c=40f
.ends filter
