* StrongARM comparator with series threshold sampling and an SR output latch

.subckt comparator clk samp idle inp inn thp thn outp outn vdd vss

* sampling held on while idle
* With calibration off the comparator samples for good, so no gate or plate node floats in operation.
* At ss_cold the off switches leave those nodes below ngspice's pivot tolerance, and the whole filter had
* no operating point without the transient fallback.
XMIDP1 sampm samp vdd vdd sg13_lv_pmos w=2u l=0.13u
* series pair twice the inverter PMOS, samp at the top so sampm is driven while idle
XMIDP2 sampb idle sampm vdd sg13_lv_pmos w=2u l=0.13u
XMIDN1 sampb samp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIDN2 sampb idle vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIIN sampi sampb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIIP sampi sampb vdd vdd sg13_lv_pmos w=1u l=0.13u

* sampling capacitors
* Each gate sits on two equal capacitors, one to node a and one to the threshold, so the gate
* capacitance scales the input and the threshold alike and the trip point stays at thp - thn.
* The node a plates are never switched, because a switch there turns the common-mode kickback
* into a threshold error of up to 15 mV (its on-resistance differs at vcm +-0.2 V).
* 1 pF each, matched as a group of four
XCAP gatep inp cap_cmim w=25.8u l=25.8u
XCAN gaten inn cap_cmim w=25.8u l=25.8u
XCTP gatep thsp cap_cmim w=25.8u l=25.8u
XCTN gaten thsn cap_cmim w=25.8u l=25.8u

* threshold plates on thp and thn while samp is high
XMTPN thsp sampi thp vss sg13_lv_nmos w=0.5u l=0.13u
XMTPP thsp sampb thp vdd sg13_lv_pmos w=1u l=0.13u
XMTNN thsn sampi thn vss sg13_lv_nmos w=0.5u l=0.13u
XMTNP thsn sampb thn vdd sg13_lv_pmos w=1u l=0.13u

* threshold plates shorted together afterwards
XMSHN thsp enable thsn vss sg13_lv_nmos w=0.5u l=0.13u
XMSHP thsp enableb thsn vdd sg13_lv_pmos w=1u l=0.13u

* break before make
* The short closes only after a slow copy of samp has fallen, so the gates are already floating
* and the threshold switches open.
XMD1N sampd1 sampi vss vss sg13_lv_nmos w=0.5u l=1u
XMD1P sampd1 sampi vdd vdd sg13_lv_pmos w=0.5u l=1u
XMD2N sampd2 sampd1 vss vss sg13_lv_nmos w=0.5u l=1u
XMD2P sampd2 sampd1 vdd vdd sg13_lv_pmos w=0.5u l=1u
XMENN1 enable sampi vss vss sg13_lv_nmos w=0.5u l=0.13u
XMENN2 enable sampd2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMENP1 enable sampi enablem vdd sg13_lv_pmos w=1u l=0.13u
XMENP2 enablem sampd2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMENBN enableb enable vss vss sg13_lv_nmos w=0.5u l=0.13u
XMENBP enableb enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* gate common mode, vdd/2 from a divider switched on with samp
XMDIVP divtop sampb vdd vdd sg13_lv_pmos w=1u l=0.13u
* 200 kOhm each, 3 uA only while samp is high
XRDIVT divtop mid vss rppd w=0.5u l=385u
XRDIVB mid divbot vss rppd w=0.5u l=385u
XMDIVN divbot sampi vss vss sg13_lv_nmos w=0.5u l=0.13u

* gates on the common mode while samp is high, both switches at the same voltage
XMGPN gatep sampi mid vss sg13_lv_nmos w=0.5u l=0.13u
XMGPP gatep sampb mid vdd sg13_lv_pmos w=1u l=0.13u
XMGNN gaten sampi mid vss sg13_lv_nmos w=0.5u l=0.13u
XMGNP gaten sampb mid vdd sg13_lv_pmos w=1u l=0.13u

* slow tail turn-on, so the kickback into node a is spread over about 10 ns
XMCK1N clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XMCK1P clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMCK2N tailgate clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
* weak pull-up sets the ramp
XMCK2P tailgate clkb vdd vdd sg13_lv_pmos w=0.3u l=16u

* StrongARM core
* long tail for a slow edge
XMTAIL tail tailgate vss vss sg13_lv_nmos w=0.5u l=2u
* input pair, 4 um2 each for about 2 mV of offset at the gates (twice that at the inputs), which the two passes cancel
XM1 dp gatep tail vss sg13_lv_nmos w=4u l=1u
XM2 dn gaten tail vss sg13_lv_nmos w=4u l=1u
* latch pairs long for matching, speed is not needed
XM3 xp xn dp vss sg13_lv_nmos w=1u l=1u
XM4 xn xp dn vss sg13_lv_nmos w=1u l=1u
XM5 xp xn vdd vdd sg13_lv_pmos w=2u l=1u
XM6 xn xp vdd vdd sg13_lv_pmos w=2u l=1u

* precharge while clk is low
XMPXP xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMPXN xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMPDP dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMPDN dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* buffers, so the latch state never loads xp and xn unequally
XMBP1N xpb xp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBP1P xpb xp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMBP2N setb xpb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBP2P setb xpb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMBN1N xnb xn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBN1P xnb xn vdd vdd sg13_lv_pmos w=1u l=0.13u
* resetb held low while idle
* Otherwise the SR latch is bistable at DC and the whole filter's operating point did not converge at ss_cold.
XMBN2N resetb xnb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBN2I resetb idle vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBN2P resetm xnb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMBN2Q resetb idle resetm vdd sg13_lv_pmos w=2u l=0.13u

* SR latch, xp falls when inp wins
XMSPA outp setb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMSPB outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMSNA outp setb sp vss sg13_lv_nmos w=1u l=0.13u
XMSNB sp outn vss vss sg13_lv_nmos w=1u l=0.13u
XMRPA outn resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRPB outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRNA outn resetb rn vss sg13_lv_nmos w=1u l=0.13u
XMRNB rn outp vss vss sg13_lv_nmos w=1u l=0.13u

.ends comparator
