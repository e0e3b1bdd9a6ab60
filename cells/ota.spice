* Linearized low-gm fully differential OTA: current division, current cancellation and triode degeneration
* (after "Area and power efficient flipped voltage follower based symmetrical floating impedance scaler
* with improved accuracy for fully differential filters", Section 6, Fig. 8a and Eq. 14)

.subckt ota inp inn outp outn cmfb vtail vtune vcas vdd vss
* vcas is not used inside since the output cascodes bias themselves

* input groups, eight 12u fingers a side sharing one source node
xm1l dl inp sl vss sg13_lv_nmos w=72u l=6u ng=6
* M1: six fingers, wide for weak inversion so the group gm stays high. 12u fingers at l=6u, 2.25
* times the area of 8u at l=4u at the same W/L, since the groups set about half of the DC error.
xmnl dr inp sl vss sg13_lv_nmos w=12u l=6u
* MN: one finger, N = 1/6, cancels into the far side
xmml vdd inp sl vss sg13_lv_nmos w=12u l=6u
* MM: one finger, M = 1/6, current dumped to vdd
xm1r dr inn sr vss sg13_lv_nmos w=72u l=6u ng=6
xmnr dl inn sr vss sg13_lv_nmos w=12u l=6u
xmmr vdd inn sr vss sg13_lv_nmos w=12u l=6u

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
xtl sl vtail vss vss sg13_lv_nmos w=16u l=16u ng=4
* two vtail units, 2 uA, 256 um2 for matching (no headroom for degeneration at ss_cold code 0)
xtr sr vtail vss vss sg13_lv_nmos w=16u l=16u ng=4

* PMOS cascode bias, a self-cascode diode
xbt vpc vtail vss vss sg13_lv_nmos w=2.1u l=16u
* about 0.3 uA from vtail, widened with the vtail diode's L so vrs keeps its value
xb1 vpc vpc vpx vdd sg13_lv_pmos w=8u l=2u ng=4
* near the current density of the output cascodes, so their sources sit at vpx
xb0 vpx vpc vdd vdd sg13_lv_pmos w=4u l=16u ng=4
* Four 1u/16u units at a quarter of the current each set the mirrors' V_SD to 0.13 V at tt. A second
* diode for the cascodes alone made the whole filter's operating point at ss_cold fall back at codes
* 22 to 31, so xrq, xql and xqr copy this one at four times their former width.

* output mirrors, low-voltage cascodes
xpdl dlc dlg vdd vdd sg13_lv_pmos w=64u l=4u ng=16
* 4:5 with xpol, I_o = 2.2 uA. Moderate inversion (W/L 16), so the mirror works at 0.15 V of V_SD and
* the output reaches vcm + 0.27 V at 1.08 V. At W/L 1 (l=16u) it needed 0.25 V. The lower V_SG puts
* dl 0.19 V higher (0.85 V at tt), which raised G16 by 6%, so V_R in the bias cell is trimmed to match.
xcdl dl vpc dlc vdd sg13_lv_pmos w=64u l=2u ng=16
* the diode side sees the same V_SD as the output side, so the 4:5 ratio holds
xrzl dl dlg vss rppd w=0.5u l=156u
* 79 kOhm, about 2.3/gm of xpdl, since xpol's gate hangs on dl directly. The zero it adds cancels
* the mirror pole at dl and leaves G about 0.015 deg of lead at 3 kHz at tt and ff_hot, which
* balances nodes a and b at ff_hot.
* It carries no DC current.
xpol olc dl vdd vdd sg13_lv_pmos w=80u l=4u ng=20
xcol outp vpc olc vdd sg13_lv_pmos w=80u l=2u ng=20
* W/L 40, so its V_DSsat stays near 0.1 V
xpdr drc drg vdd vdd sg13_lv_pmos w=64u l=4u ng=16
xcdr dr vpc drc vdd sg13_lv_pmos w=64u l=2u ng=16
xrzr dr drg vss rppd w=0.5u l=156u
xpor orc dr vdd vdd sg13_lv_pmos w=80u l=4u ng=20
xcor outn vpc orc vdd sg13_lv_pmos w=80u l=2u ng=20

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
xql pl vpc vqlx vdd sg13_lv_pmos w=4u l=2u ng=4
xqlx vqlx vpc vdd vdd sg13_lv_pmos w=4u l=32u ng=4
* half the self-cascode diode, about 0.15 uA
xsr sinkr cmfb vss vss sg13_lv_nmos w=26.6u l=17u ng=10
xcr outn gr sinkr vss sg13_lv_nmos w=16u l=2u ng=4
xpar nar vrs pr vdd sg13_lv_pmos w=4u l=4u
xpbr gr sinkr pr vdd sg13_lv_pmos w=4u l=4u
xnar nar nar vss vss sg13_lv_nmos w=2u l=8u
xnbr gr nar vss vss sg13_lv_nmos w=2u l=8u
xqr pr vpc vqrx vdd sg13_lv_pmos w=4u l=2u ng=4
xqrx vqrx vpc vdd vdd sg13_lv_pmos w=4u l=32u ng=4

* sink reference, a vtail-derived current in rppd
xrqx vrqx vpc vdd vdd sg13_lv_pmos w=8u l=32u ng=8
xrq vrs vpc vrqx vdd sg13_lv_pmos w=8u l=2u ng=8
* one self-cascode diode unit, about 0.25 uA
xrref vrs vss vss rppd w=0.5u l=1180u
* about 600 kOhm. The current rises with temperature, so vrs follows the sink's V_DSsat (0.10 V at
* ss_cold, 0.15 V at tt, 0.22 V at ff_hot) and the output still reaches vcm - 0.27 V at ss_cold.
* The copy carries about 7% more since the diode went to four units, so xrref is shorter by as much.

* common-mode compensation
xkl cmfb outp cap_cmim w=23u l=23u
* 0.8 pF a side, Miller across the sinks, so cmfb is the dominant pole of the common-mode loop.
* At 0.38 pF the larger sinks left node b's loop 39 deg of margin at ff_hot
xkr cmfb outn cap_cmim w=23u l=23u
.ends ota
