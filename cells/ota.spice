* Linearized low-gm fully differential OTA: current division, current cancellation and triode degeneration
* (after "Area and power efficient flipped voltage follower based symmetrical floating impedance scaler
* with improved accuracy for fully differential filters", Section 6, Fig. 8a and Eq. 14)

.subckt ota inp inn outp outn cmfb vtail vtune vcas vdd vss
* vcas is not used inside since the output cascodes bias themselves

* input groups, eight 8u fingers a side sharing one source node
xm1l dl inp sl vss sg13_lv_nmos w=48u l=4u ng=6
* M1: six fingers, wide for weak inversion so the group gm stays high. 8u fingers at l=4u (4u at 1u
* before) for area, since the groups set about half of the differential DC error.
xmnl dr inp sl vss sg13_lv_nmos w=8u l=4u
* MN: one finger, N = 1/6, cancels into the far side
xmml vdd inp sl vss sg13_lv_nmos w=8u l=4u
* MM: one finger, M = 1/6, current dumped to vdd
xm1r dr inn sr vss sg13_lv_nmos w=48u l=4u ng=6
xmnr dl inn sr vss sg13_lv_nmos w=8u l=4u
xmmr vdd inn sr vss sg13_lv_nmos w=8u l=4u

* degeneration MR, two halves about the midpoint mid
xmra sl gate mid vss sg13_lv_nmos w=1u l=4u
* W/L 1/8 in all, so the gate stays below vdd - 0.1 V at code 31 at ff_hot (1/12 needed 1.40 V there).
* A gate that follows mid compresses by about (V/V_ov)^2/8, so 1/8 costs HD3 against 1/12.
xmrb mid gate sr vss sg13_lv_nmos w=1u l=4u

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
xtl sl vtail vss vss sg13_lv_nmos w=8u l=8u ng=4
* two vtail units, 2 uA, 64 um2 for matching (no headroom for degeneration at ss_cold code 0)
xtr sr vtail vss vss sg13_lv_nmos w=8u l=8u ng=4

* PMOS cascode bias, a self-cascode diode
xbt vpc vtail vss vss sg13_lv_nmos w=1u l=8u
* about 0.3 uA from vtail
xb1 vpc vpc vpx vdd sg13_lv_pmos w=2u l=2u
* near the current density of the output cascodes, so their sources sit at vpx
xb0 vpx vpc vdd vdd sg13_lv_pmos w=1u l=16u
* sets the mirrors' V_SD, about 0.25 V at tt

* output mirrors, low-voltage cascodes
xpdl dlc dlg vdd vdd sg13_lv_pmos w=16u l=16u ng=4
* 4:5 with xpol, I_o = 2.2 uA. The diode's V_SG keeps dl near 0.67 V, because the split between
* M1 and MM follows the drain voltage of M1 (a dl 0.1 V higher raised G by 7 %).
xcdl dl vpc dlc vdd sg13_lv_pmos w=16u l=2u ng=4
* the diode side sees the same V_SD as the output side, so the 4:5 ratio holds
xrzl dl dlg vss rppd w=0.5u l=320u
* 163 kOhm, near (1 + Cgd/Cgg)/gm of xpdl: the zero it adds cancels the mirror pole at dl (530 kHz),
* which lagged G by 0.33 degree at 3 kHz. It carries no DC current. 7% above the tt cancellation,
* since with the higher rout the OTA's own lag set node b's phase at ff_hot.
xpol olc dl vdd vdd sg13_lv_pmos w=20u l=16u ng=5
xcol outp vpc olc vdd sg13_lv_pmos w=20u l=2u ng=5
xpdr drc drg vdd vdd sg13_lv_pmos w=16u l=16u ng=4
xcdr dr vpc drc vdd sg13_lv_pmos w=16u l=2u ng=4
xrzr dr drg vss rppd w=0.5u l=320u
xpor orc dr vdd vdd sg13_lv_pmos w=20u l=16u ng=5
xcor outn vpc orc vdd sg13_lv_pmos w=20u l=2u ng=5

* output sinks set by cmfb, regulated cascodes
xsl sinkl cmfb vss vss sg13_lv_nmos w=26.6u l=17u ng=10
* 2.2 uA, trimmed against xnm in the cmfb cell for zero common-mode offset at sinkl = 0.17 V.
* 452 um2 for matching, the largest share of the differential DC error at 25 um2
xcl outp gl sinkl vss sg13_lv_nmos w=16u l=2u ng=4
* wide, so the output can fall to about 0.1 V above sinkl
* sink amplifier, holds sinkl at vrs
* A plain cascode left about 7 MOhm a side, since sg13_lv NMOS reach a gm*ro of only 30 to 40 at
* these currents. An NMOS amplifier held sinkl at its own V_GS, 0.24 V at ss_cold and 0.12 V at
* ff_hot, so the output could not reach vcm - 0.27 V at ss_cold and the sink sat in triode at ff_hot.
xpal nal vrs pl vdd sg13_lv_pmos w=4u l=4u
* PMOS pair, since its inputs sit near 0.1 V
xpbl gl sinkl pl vdd sg13_lv_pmos w=4u l=4u
xnal nal nal vss vss sg13_lv_nmos w=2u l=8u
* 16 um2, since an offset here moves sinkl. At 4 um2 the four devices added 8 nA to the DC error at tt.
xnbl gl nal vss vss sg13_lv_nmos w=2u l=8u
xql pl vpc vqlx vdd sg13_lv_pmos w=1u l=2u
xqlx vqlx vpc vdd vdd sg13_lv_pmos w=1u l=32u
* half the self-cascode diode, about 0.15 uA
xsr sinkr cmfb vss vss sg13_lv_nmos w=26.6u l=17u ng=10
xcr outn gr sinkr vss sg13_lv_nmos w=16u l=2u ng=4
xpar nar vrs pr vdd sg13_lv_pmos w=4u l=4u
xpbr gr sinkr pr vdd sg13_lv_pmos w=4u l=4u
xnar nar nar vss vss sg13_lv_nmos w=2u l=8u
xnbr gr nar vss vss sg13_lv_nmos w=2u l=8u
xqr pr vpc vqrx vdd sg13_lv_pmos w=1u l=2u
xqrx vqrx vpc vdd vdd sg13_lv_pmos w=1u l=32u

* sink reference, a vtail-derived current in rppd
xrqx vrqx vpc vdd vdd sg13_lv_pmos w=2u l=32u ng=2
xrq vrs vpc vrqx vdd sg13_lv_pmos w=2u l=2u ng=2
* one self-cascode diode unit, about 0.25 uA
xrref vrs vss vss rppd w=0.5u l=1250u
* about 640 kOhm. The current rises with temperature, so vrs follows the sink's V_DSsat (0.10 V at
* ss_cold, 0.16 V at tt, 0.22 V at ff_hot) and the output still reaches vcm - 0.27 V at ss_cold.

* common-mode compensation
xkl cmfb outp cap_cmim w=23u l=23u
* 0.8 pF a side, Miller across the sinks, so cmfb is the dominant pole of the common-mode loop.
* At 0.38 pF the larger sinks left node b's loop 39 deg of margin at ff_hot
xkr cmfb outn cap_cmim w=23u l=23u
.ends ota
