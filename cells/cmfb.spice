* Common-mode feedback: two rppd-degenerated pairs compare outp and outn with vcm

.subckt cmfb outp outn vcm cmfb vbias vdd vss

* pair on outp
xa1 sense outp sa1 vss sg13_lv_nmos w=8u l=1u ng=2
* wide for a low V_GS, so the source stays above the tail at vcm - 270 mV
xa2 ref vcm sa2 vss sg13_lv_nmos w=8u l=1u ng=2
xra sa1 sa2 vss rppd w=0.5u l=1950u
* 1 MOhm, I_tail*R = 0.33 V keeps the pair linear to +-260 mV
xta1 sa1 vbias vss vss sg13_lv_nmos w=0.66u l=4u
* a third of a vbias unit, 0.33 uA
xta2 sa2 vbias vss vss sg13_lv_nmos w=0.66u l=4u

* pair on outn
xb1 sense outn sb1 vss sg13_lv_nmos w=8u l=1u ng=2
xb2 ref vcm sb2 vss sg13_lv_nmos w=8u l=1u ng=2
xrb sb1 sb2 vss rppd w=0.5u l=1950u
xtb1 sb1 vbias vss vss sg13_lv_nmos w=0.66u l=4u
xtb2 sb2 vbias vss vss sg13_lv_nmos w=0.66u l=4u

* folded loads
xps sense fc vdd vdd sg13_lv_pmos w=4u l=16u ng=4
* four bias units, 1.32 uA, the most that the pairs can draw. A diode load held sense one PMOS
* V_SG below vdd, so at 1.08 V the pair on the high output left saturation above about vcm + 0.1 V.
xpr ref fc vdd vdd sg13_lv_pmos w=4u l=16u ng=4
xcs fs fc sense vdd sg13_lv_pmos w=8u l=2u ng=4
xcr cmfb fc ref vdd sg13_lv_pmos w=8u l=2u ng=4
* 0.66 uA at balance. With three units, ref dropped out whenever the pairs drew more than the
* load, and the whole filter found no operating point at tt.
xnm fs fs vss vss sg13_lv_nmos w=8u l=17u ng=3
* the current density and L of the OTA sinks put fs at the cmfb voltage
xno cmfb fs vss vss sg13_lv_nmos w=8u l=17u ng=3
* cmfb is a high-impedance node, so the loop gain is high and the scaler's common-mode current
* leaves well under 1 mV at the node. The Miller caps sit in the OTA.

* folding bias, a self-cascode diode
xfb fc vbias vss vss sg13_lv_nmos w=0.66u l=4u
* a third of a vbias unit, 0.33 uA
xfd fx fc vdd vdd sg13_lv_pmos w=1u l=16u
xfc fc fc fx vdd sg13_lv_pmos w=2u l=2u

* output load
xca outp vss cap_cmim w=52u l=52u
* 4 pF a side keeps the node's own pole above the loop's crossover with two OTAs on it
xcb outn vss cap_cmim w=52u l=52u
.ends cmfb
