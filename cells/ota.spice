* Linearized low-gm fully differential OTA: current division, current cancellation and triode degeneration
* (after "Area and power efficient flipped voltage follower based symmetrical floating impedance scaler
* with improved accuracy for fully differential filters", Section 6, Fig. 8a and Eq. 14)

.subckt ota inp inn outp outn cmfb vtail vtune vcas vdd vss

* input groups, eight 4u fingers a side sharing one source node
xm1l dl inp sl vss sg13_lv_nmos w=24u l=1u ng=6
* M1: six fingers, wide for weak inversion so the group gm stays high
xmnl dr inp sl vss sg13_lv_nmos w=4u l=1u
* MN: one finger, N = 1/6, cancels into the far side
xmml vdd inp sl vss sg13_lv_nmos w=4u l=1u
* MM: one finger, M = 1/6, current dumped to vdd
xm1r dr inn sr vss sg13_lv_nmos w=24u l=1u ng=6
xmnr dl inn sr vss sg13_lv_nmos w=4u l=1u
xmmr vdd inn sr vss sg13_lv_nmos w=4u l=1u

* degeneration MR, two halves about the midpoint mid
xmra sl gate mid vss sg13_lv_nmos w=1u l=6u
* W/L 1/12 in all, G16 at about 0.27 V of overdrive, because a gate that follows mid compresses
* by about (V/V_ov)^2/8 and the shorter 1/8 gave 0.66 % HD3 at 100 mV
xmrb mid gate sr vss sg13_lv_nmos w=1u l=6u

* MR gate, a diode above mid
xsd gate gate mid vss sg13_lv_nmos w=2u l=80u ng=2
* MR's overdrive is this diode's whatever the input common mode, since both sources sit at mid
xsp gate vtune vdd vdd sg13_lv_pmos w=2u l=10u ng=2
* vtune sets the diode current, 0.4 uA at code 16

* diode current return
xsq sinkt vtune vdd vdd sg13_lv_pmos w=2u l=10u ng=2
xst sinkt sinkt sinkg vss sg13_lv_nmos w=1u l=40u
* the gate diode's V_GS, so xsq sees the drain voltage of xsp and copies its current
xsn sinkg sinkg vss vss sg13_lv_nmos w=2u l=4u
xsk mid sinkg vss vss sg13_lv_nmos w=2u l=4u
* takes the diode current back out of mid, so the groups keep their tail current at every code

* tails
xtl sl vtail vss vss sg13_lv_nmos w=4u l=4u ng=2
* two vtail units, 2 uA
xtr sr vtail vss vss sg13_lv_nmos w=4u l=4u ng=2

* output mirrors
xpdl dl dl vdd vdd sg13_lv_pmos w=16u l=16u ng=4
* 4:5 with xpol, I_o = 2.2 uA, long for output resistance
xpol outp dl vdd vdd sg13_lv_pmos w=20u l=16u ng=5
xpdr dr dr vdd vdd sg13_lv_pmos w=16u l=16u ng=4
xpor outn dr vdd vdd sg13_lv_pmos w=20u l=16u ng=5

* output sinks set by cmfb
xsl sinkl cmfb vss vss sg13_lv_nmos w=7.2u l=4u ng=3
* 2.2 uA, at the current density of xnm in the cmfb cell
xcl outp vcas sinkl vss sg13_lv_nmos w=1u l=2u
* narrow cascode keeps sinkl near 0.13 V for output swing
xsr sinkr cmfb vss vss sg13_lv_nmos w=7.2u l=4u ng=3
xcr outn vcas sinkr vss sg13_lv_nmos w=1u l=2u

* common-mode compensation
xkl cmfb outp cap_cmim w=16u l=16u
* 0.38 pF a side, Miller across the sinks, so cmfb is the dominant pole of the common-mode loop
xkr cmfb outn cap_cmim w=16u l=16u
.ends ota
