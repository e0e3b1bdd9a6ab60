* Calibration switches: input isolation, node resets, reference and threshold polarity, bench reference ties

.subckt calsw inp inn ap an bp bn cp cn refp refn thp thn vcm cal calb pol polb rst rstb
+ ginp ginn gaap gaan gabp gabn gbap gban cthp cthn vdd vss

* Transmission gates in series with OTA gates are 2u/4u. Both halves sit near threshold at ss_cold,
* and at 0.5u/1u the switch and the OTA's input capacitance lagged Gab by 0.05 deg at 3 kHz there.
* Every off switch has its gate at a rail and its channel near vcm, so it is far below
* threshold and its leakage resistance on nodes a, b and c stays above 10 GOhm.

* Gin input, filter input or vcm
XMGINPA ginp calb inp vss sg13_lv_nmos w=2u l=0.13u
XMGINPB ginp cal inp vdd sg13_lv_pmos w=4u l=0.13u
XMGINPC ginp cal vcm vss sg13_lv_nmos w=2u l=0.13u
XMGINPD ginp calb vcm vdd sg13_lv_pmos w=4u l=0.13u
XMGINNA ginn calb inn vss sg13_lv_nmos w=2u l=0.13u
XMGINNB ginn cal inn vdd sg13_lv_pmos w=4u l=0.13u
XMGINNC ginn cal vcm vss sg13_lv_nmos w=2u l=0.13u
XMGINND ginn calb vcm vdd sg13_lv_pmos w=4u l=0.13u

* Gab input, node a or vcm
XMGABPA gabp calb ap vss sg13_lv_nmos w=2u l=0.13u
XMGABPB gabp cal ap vdd sg13_lv_pmos w=4u l=0.13u
XMGABPC gabp cal vcm vss sg13_lv_nmos w=2u l=0.13u
XMGABPD gabp calb vcm vdd sg13_lv_pmos w=4u l=0.13u
XMGABNA gabn calb an vss sg13_lv_nmos w=2u l=0.13u
XMGABNB gabn cal an vdd sg13_lv_pmos w=4u l=0.13u
XMGABNC gabn cal vcm vss sg13_lv_nmos w=2u l=0.13u
XMGABND gabn calb vcm vdd sg13_lv_pmos w=4u l=0.13u

* Gba input, node b or vcm
XMGBAPA gbap calb bp vss sg13_lv_nmos w=2u l=0.13u
XMGBAPB gbap cal bp vdd sg13_lv_pmos w=4u l=0.13u
XMGBAPC gbap cal vcm vss sg13_lv_nmos w=2u l=0.13u
XMGBAPD gbap calb vcm vdd sg13_lv_pmos w=4u l=0.13u
XMGBANA gban calb bn vss sg13_lv_nmos w=2u l=0.13u
XMGBANB gban cal bn vdd sg13_lv_pmos w=4u l=0.13u
XMGBANC gban cal vcm vss sg13_lv_nmos w=2u l=0.13u
XMGBAND gban calb vcm vdd sg13_lv_pmos w=4u l=0.13u

* reference polarity
XMREFPA refselp polb refp vss sg13_lv_nmos w=0.5u l=0.13u
XMREFPB refselp pol refp vdd sg13_lv_pmos w=1u l=0.13u
XMREFPC refselp pol refn vss sg13_lv_nmos w=0.5u l=0.13u
XMREFPD refselp polb refn vdd sg13_lv_pmos w=1u l=0.13u
XMREFNA refseln polb refn vss sg13_lv_nmos w=0.5u l=0.13u
XMREFNB refseln pol refn vdd sg13_lv_pmos w=1u l=0.13u
XMREFNC refseln pol refp vss sg13_lv_nmos w=0.5u l=0.13u
XMREFND refseln polb refp vdd sg13_lv_pmos w=1u l=0.13u

* Gaa calibration input, vcm during reset and the reference afterwards
XMCALPA gaacalp rst vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMCALPB gaacalp rstb vcm vdd sg13_lv_pmos w=1u l=0.13u
XMCALPC gaacalp rstb refselp vss sg13_lv_nmos w=0.5u l=0.13u
XMCALPD gaacalp rst refselp vdd sg13_lv_pmos w=1u l=0.13u
XMCALNA gaacaln rst vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMCALNB gaacaln rstb vcm vdd sg13_lv_pmos w=1u l=0.13u
XMCALNC gaacaln rstb refseln vss sg13_lv_nmos w=0.5u l=0.13u
XMCALND gaacaln rst refseln vdd sg13_lv_pmos w=1u l=0.13u

* Gaa input, node a or the calibration input
XMGAAPA gaap calb ap vss sg13_lv_nmos w=2u l=0.13u
XMGAAPB gaap cal ap vdd sg13_lv_pmos w=4u l=0.13u
XMGAAPC gaap cal gaacalp vss sg13_lv_nmos w=2u l=0.13u
XMGAAPD gaap calb gaacalp vdd sg13_lv_pmos w=4u l=0.13u
XMGAANA gaan calb an vss sg13_lv_nmos w=2u l=0.13u
XMGAANB gaan cal an vdd sg13_lv_pmos w=4u l=0.13u
XMGAANC gaan cal gaacaln vss sg13_lv_nmos w=2u l=0.13u
XMGAAND gaan calb gaacaln vdd sg13_lv_pmos w=4u l=0.13u

* comparator threshold polarity
XMTHPA cthp polb thp vss sg13_lv_nmos w=0.5u l=0.13u
XMTHPB cthp pol thp vdd sg13_lv_pmos w=1u l=0.13u
XMTHPC cthp pol thn vss sg13_lv_nmos w=0.5u l=0.13u
XMTHPD cthp polb thn vdd sg13_lv_pmos w=1u l=0.13u
XMTHNA cthn polb thn vss sg13_lv_nmos w=0.5u l=0.13u
XMTHNB cthn pol thn vdd sg13_lv_pmos w=1u l=0.13u
XMTHNC cthn pol thp vss sg13_lv_nmos w=0.5u l=0.13u
XMTHND cthn polb thp vdd sg13_lv_pmos w=1u l=0.13u

* node resets
* 4u/8u for 1.1 kOhm at ss_cold with vcm at 0.75 V. Both halves are weak near 0.55 V
* at ss_cold, where the gate reaches 19 kOhm.
XMRSTAN ap rst an vss sg13_lv_nmos w=4u l=0.13u
XMRSTAP ap rstb an vdd sg13_lv_pmos w=8u l=0.13u
XMRSTBN bp rst bn vss sg13_lv_nmos w=4u l=0.13u
XMRSTBP bp rstb bn vdd sg13_lv_pmos w=8u l=0.13u
XMRSTCN cp rst cn vss sg13_lv_nmos w=4u l=0.13u
XMRSTCP cp rstb cn vdd sg13_lv_pmos w=8u l=0.13u

* bench reference midpoints tied to vcm
* 1 MOhm each, so a 10 kOhm bench source loses 1% in both the reference and the threshold,
* and their ratio, which sets the trim, is kept. Common centroid, all four matched.
XRREFP refp vcm vss rppd w=0.5u l=1945u
XRREFN refn vcm vss rppd w=0.5u l=1945u
XRTHP thp vcm vss rppd w=0.5u l=1945u
XRTHN thn vcm vss rppd w=0.5u l=1945u

.ends calsw
