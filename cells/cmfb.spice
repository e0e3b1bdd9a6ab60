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

* loads
xps sense sense vdd vdd sg13_lv_pmos w=2u l=8u
xpr ref ref vdd vdd sg13_lv_pmos w=2u l=8u

* output stage, sense minus ref
xpo cmfb sense vdd vdd sg13_lv_pmos w=2u l=8u
xpm refm ref vdd vdd sg13_lv_pmos w=2u l=8u
* xpo and xpm see the same drain voltage, so their mirror errors cancel
xnm refm refm vss vss sg13_lv_nmos w=8u l=17u ng=3
* the current density and L of the OTA sinks put refm at the cmfb voltage
xno cmfb refm vss vss sg13_lv_nmos w=8u l=17u ng=3
* cmfb is a high-impedance node, so the loop gain is about 65 dB and the scaler's
* common-mode current leaves well under 1 mV at the node. The Miller caps sit in the OTA.

* output load
xca outp vss cap_cmim w=52u l=52u
* 4 pF a side keeps the node's own pole above the loop's crossover with two OTAs on it
xcb outn vss cap_cmim w=52u l=52u
.ends cmfb
