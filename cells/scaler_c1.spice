* FVF symmetrical floating impedance scaler, Ceq = 8*Cb + Cd = 338.7 pF between inp and inn

.subckt scaler_c1 inp inn rst rstb vbn vbp vcas vdd vss
* vcas is left unconnected inside: the scaler makes its own NMOS cascode gate (vcn), because loading the
* bias cell's vcas kept the operating point from converging at ss_cold.

* base capacitor, 40.84 pF in six equal cap_cmim, three turned round so srca and srcb carry the same bottom plate
xcb1 srca srcb cap_cmim w=67.31u l=67.31u
xcb2 srca srcb cap_cmim w=67.31u l=67.31u
xcb3 srca srcb cap_cmim w=67.31u l=67.31u
xcb4 srcb srca cap_cmim w=67.31u l=67.31u
xcb5 srcb srca cap_cmim w=67.31u l=67.31u
xcb6 srcb srca cap_cmim w=67.31u l=67.31u

* input damping, Cd = 12 pF in two equal cap_cmim
xrda inp dampa vss rppd w=0.5u l=9.8u
xcda1 dampa dampb cap_cmim w=63.19u l=63.19u
xcda2 dampa dampb cap_cmim w=63.19u l=63.19u
xrdb inn dampb vss rppd w=0.5u l=9.8u
* On a node of a few pF the mirror current closes a loop through the node, and above 1 MHz the
* scaler's own conductance is negative (-34 uS near 2.5 MHz). The 10 kOhm in series with Cd
* outweighs it, so the node stays damped. Cd is counted in Ceq, so Cb is 338.7 pF less Cd over 8.

* reset gate across Cb
xrn srca rst srcb vss sg13_lv_nmos w=4u l=0.5u
xrp srca rstb srcb vdd sg13_lv_pmos w=4u l=0.5u
* short switches, R_on about 3 kOhm at ss_cold through the NMOS alone

* level-shift servo, shared
* The replica half copies the follower, the shift supply, the shift resistor and the shift sink, so its high
* node hr sits where drna and drnb sit. xpst compares hr with a fixed V_SD below vdd and moves the shift
* current until they meet, so the shift is that target less V_GS of M2 at every corner.
xmyr hr vbp vdd vdd sg13_lv_pmos w=7u l=8u
* copy of MY
xmtr hr vsp vdd vdd sg13_lv_pmos w=4u l=8u
* copy of the shift supply
xrsr1 hr shiftr1 vss rppd w=0.5u l=2250u
xrsr2 shiftr1 shiftr2 vss rppd w=0.5u l=2250u
xrsr3 shiftr2 shiftr3 vss rppd w=0.5u l=2250u
xrsr4 shiftr3 gr vss rppd w=0.5u l=2250u
xcsr hr gr cap_cmim w=36u l=36u
* copy of the shift bypass, so the servo loop loses its gain above 20 kHz
xmsr gr vsh vss vss sg13_lv_nmos w=4u l=8u
* copy of the shift sink
xm1r1 casr inp srcr vss sg13_lv_nmos w=7u l=2u ng=7
xm1r2 casr inn srcr vss sg13_lv_nmos w=7u l=2u ng=7
* copy of M1 split over both inputs, so the replica follows the common mode and not the signal
xmcr hr hr casr vss sg13_lv_nmos w=3u l=1u
* copy of MC, its gate on hr like MC's
xm2r srcr gr s2 vss sg13_lv_nmos w=3.5u l=5u ng=7
* copy of M2 with M2's V_DS, so the replica's shift is the halves' to a few mV
xrs2 s2 vss vss rppd w=0.5u l=40u
* Shared source of M2, M4 and their copies, 20 kOhm. The halves' signal currents cancel in it, and its
* drop of 20 to 50 mV lifts the shift sinks' V_DS above V_GS2, which is only 0.15 V at ff_hot.
xpw vtar vtar vdd vdd sg13_lv_pmos w=1u l=10u
xnw vtar vbn vss vss sg13_lv_nmos w=0.5u l=16u
* weak diode, about I_S/8
xpst vsx vtar hrst hr sg13_lv_pmos w=1.1u l=1u
* In its own well, so hr settles V_SG(xpw) - V_SG(xpst) below vdd. The thresholds cancel, and the rest
* grows with temperature as the V_SDsat of MY does.
xrst hr hrst vss rppd w=0.5u l=1000u
* 500 kOhm limits xpst to about 0.13 uA while hr overshoots at power-up, so vsx overshoots its operating
* point less and xnm's 4.4 nA has less to walk back. At 4.4 nA it drops 2 mV.
xnm vsx vbn vss vss sg13_lv_nmos w=0.5u l=384u
* about 4.4 nA, the current xpst settles at, low so the servo crosses over below the replica's pole
* near 18 kHz
xpref vsh vsx vdd vdd sg13_lv_pmos w=2u l=32u
xrvs vsh vss vss rppd w=0.5u l=1000u
* vsh is a resistor's drop, because no transistor at vsh's 0.13 V keeps its V_DSsat at ff_hot. 500 kOhm
* at 0.38 uA (tt) keeps vsh's pole well above the servo's crossover and its delay at power-up short.
xnm3 ret1 vbn vss vss sg13_lv_nmos w=0.5u l=384u
xpr1 ret1 ret1 vdd vdd sg13_lv_pmos w=1u l=8u
xpr2 hr ret1 vdd vdd sg13_lv_pmos w=1u l=8u
* returns what xpst draws from hr, so the replica's currents are those of a half. Narrow, so the 4.4 nA
* diode's V_SG covers its V_SDsat at ff_hot.
xrz vsx vsxc vss rppd w=0.5u l=500u
xcs1 vsxc vss cap_cmim w=60u l=60u
xcs2 vsxc vss cap_cmim w=60u l=60u
xcs3 vsxc vss cap_cmim w=60u l=60u
xcs4 vsxc vss cap_cmim w=60u l=60u
* Dominant pole of the servo, 21.6 pF in four units under the kit's largest MIM device, with a zero
* near 30 kHz from xrz. On vss, so that at power-up vsx starts at 0 V and hr above its target, where
* xpst lifts vsx quickly. From vdd, vsx would start with xpref off and only xnm's 4.4 nA to walk it down.
xpd vsp vsp vdd vdd sg13_lv_pmos w=4u l=8u
xnd vsp nbal vss vss sg13_lv_nmos w=0.5u l=16u
* vsp sets the shift supplies. Narrow and long, so nbal sits well above xm2c's V_DSsat.
xmyc nbal vbp vdd vdd sg13_lv_pmos w=7u l=8u
xm2c nbal gr s2 vss sg13_lv_nmos w=3.5u l=5u ng=7
* M2r's current against a copy of MY. The supplies feed exactly what the sinks take, so M2 carries I1
* at every corner, whatever the sinks' output conductance.
xcbal nbal vss cap_cmim w=40u l=40u

* cascode gate, shared
* hr is the servoed node itself, so MC's V_DS equals its own V_GS and casca tracks drna.
xcbd hr vss cap_cmim w=26u l=26u

* NMOS cascode gate, shared
xpa nref vbp vdd vdd sg13_lv_pmos w=1u l=4u
xna nref nref vss vss sg13_lv_nmos w=0.5u l=24u
* long diode at about I_S/8
xns vdd nref cn vss sg13_lv_nmos w=10u l=1u
* strong follower, so cn sits V_GS(xna) - V_GS(xns) above vss, a few kT/q that track V_DSsat
xcn1 vcn vcn cn vss sg13_lv_nmos w=0.5u l=8u
* the output cascode's density, so the output sink sits at cn
xpcn vcn vbp vdd vdd sg13_lv_pmos w=2u l=4u
xrcn cn vss vss rppd w=0.5u l=700u
* takes xcn1's current and xns's, a resistor because a sink at cn's 0.12 V has no V_DSsat to spare at ss_cold
xccn vcn vss cap_cmim w=20u l=20u

* output sink reference, shared
* The extra mirror-1 units of both halves meet at ncm, so the signal cancels and xsk carries
* 2*I(M3). The sinks copy it 4:1, which sets their current to mirror 3's at every corner.
xsk skm ngk vss vss sg13_lv_nmos w=32u l=16u ng=2
* wide and long: low V_DSsat, and output resistance for band_low at ff_hot
xskc ncm vcn skm vss sg13_lv_nmos w=2u l=8u
* the output cascode's density and finger width, so skm sits where the sinks' drains sit
xsf vdd ncm ngk vss sg13_lv_nmos w=0.5u l=160u
xrsk ngk vss vss rppd w=0.5u l=4000u
* A follower closes the loop instead of a diode, because a diode in weak inversion has no
* saturation margin at ff_hot.
xcsk ncm vss cap_cmim w=26u l=26u
* dominant pole of the reference loop

* mirror 3 cascode gate, shared
xpc vc3 vc3 hr hr sg13_lv_pmos w=1u l=3u
* in its own well on hr, so mirror 3's V_SD follows hr's V_SD target
xnc vc3 vbn vss vss sg13_lv_nmos w=1u l=16u
xnc2 ret2 vbn vss vss sg13_lv_nmos w=1u l=16u
xpr3 ret2 ret2 vdd vdd sg13_lv_pmos w=4u l=4u
xpr4 hr ret2 vdd vdd sg13_lv_pmos w=4u l=4u
* returns what xpc draws from hr, 4u/4u so the returns keep their V_SDsat below hr's V_SD target
xcc3 vc3 vdd cap_cmim w=20u l=20u

* follower a
xm1a casca inp srca vss sg13_lv_nmos w=14u l=2u ng=7
* wide and weak, so V_GS stays small
xmca drna hr casca vss sg13_lv_nmos w=3u l=1u
* holds M1's drain still, sized so its V_GS puts casca between M1's and its own saturation
xm2a srca gatea s2 vss sg13_lv_nmos w=3.5u l=5u ng=7
* 7 units against 9 in M4
xmya drna vbp vdd vdd sg13_lv_pmos w=7u l=8u
* I1, long for output resistance, weak inversion for headroom

* level shift a
xmta drna vsp vdd vdd sg13_lv_pmos w=4u l=8u
* shift supply, set by the balance loop to feed what the sink takes
xrsa1 drna shifta1 vss rppd w=0.5u l=2250u
xrsa2 shifta1 shifta2 vss rppd w=0.5u l=2250u
xrsa3 shifta2 shifta3 vss rppd w=0.5u l=2250u
xrsa4 shifta3 gatea vss rppd w=0.5u l=2250u
xcsa drna gatea cap_cmim w=36u l=36u
* bypass, sized for 54 deg in the follower loop at tt
xmsa gatea vsh vss vss sg13_lv_nmos w=4u l=8u
* shift sink, servoed, wide for a low V_DSsat

* replica a
xm4a repa gatea s2 vss sg13_lv_nmos w=4.5u l=5u ng=9
* 9:7 against M2 makes up for M1's body effect (gain 1/n)
xm3a in1a inp repa vss sg13_lv_nmos w=18u l=2u ng=9
* same density as M1, so its source tracks the follower output

* mirror 1 a, gain 2
xp1a in1a in1a deg1a vdd sg13_lv_pmos w=2u l=1u
* uncascoded weak-inversion diode
xr1a vdd deg1a vss rppd w=0.5u l=500u
* gm*R near 1.7, the drop small enough that M3 keeps its V_DS at ss_hot
xp1aa in2a in1a deg1aa vdd sg13_lv_pmos w=2u l=1u
xr1aa vdd deg1aa vss rppd w=0.5u l=500u
xz1aa vdd deg1aa cap_cmim w=47.5u l=47.5u
xp1ab in2a in1a deg1ab vdd sg13_lv_pmos w=2u l=1u
xr1ab vdd deg1ab vss rppd w=0.5u l=500u
xz1ab vdd deg1ab cap_cmim w=47.5u l=47.5u
xp1ac ncm in1a deg1ac vdd sg13_lv_pmos w=2u l=1u
xr1ac vdd deg1ac vss rppd w=0.5u l=500u
* one unit into the shared sink reference
* the bypass caps (3.4 pF) place a zero near 190 kHz that offsets the follower's lag and the drawn wiring's

* mirror 2 a, gain 2
xn2a in2a in2a deg2a vss sg13_lv_nmos w=2u l=2u
xr2a deg2a vss vss rppd w=0.5u l=250u
* gm*R near 1, 2u/2u units for matching, since mirror 2 led the DC error sum
xn2aa cas2a in2a deg2aa vss sg13_lv_nmos w=2u l=2u
xr2aa deg2aa vss vss rppd w=0.5u l=250u
xn2ab cas2a in2a deg2ab vss sg13_lv_nmos w=2u l=2u
xr2ab deg2ab vss vss rppd w=0.5u l=250u
xn2ac in3a vcn cas2a vss sg13_lv_nmos w=8u l=1u

* mirror 3 a, gain 2, low-voltage cascode on vc3
xp3a mid3a in3a vdd vdd sg13_lv_pmos w=1u l=1u
* narrow, so V_SG covers both devices' V_DSsat at ff_hot
xp3ac in3a vc3 mid3a vdd sg13_lv_pmos w=8u l=1u ng=2
* wide cascode, low V_DSsat
xp3ao out3a in3a vdd vdd sg13_lv_pmos w=2u l=1u ng=2
xp3aoc inp vc3 out3a vdd sg13_lv_pmos w=16u l=1u ng=4

* output sink a
xnoa sinkoa ngk vss vss sg13_lv_nmos w=128u l=16u ng=8
* 4:1 against xsk, so it takes what mirror 3 gives at DC
xnoca inp vcn sinkoa vss sg13_lv_nmos w=8u l=8u ng=4

* follower b
xm1b cascb inn srcb vss sg13_lv_nmos w=14u l=2u ng=7
* wide and weak, so V_GS stays small
xmcb drnb hr cascb vss sg13_lv_nmos w=3u l=1u
* holds M1's drain still, sized so its V_GS puts cascb between M1's and its own saturation
xm2b srcb gateb s2 vss sg13_lv_nmos w=3.5u l=5u ng=7
* 7 units against 9 in M4
xmyb drnb vbp vdd vdd sg13_lv_pmos w=7u l=8u
* I1, long for output resistance, weak inversion for headroom

* level shift b
xmtb drnb vsp vdd vdd sg13_lv_pmos w=4u l=8u
* shift supply, set by the balance loop to feed what the sink takes
xrsb1 drnb shiftb1 vss rppd w=0.5u l=2250u
xrsb2 shiftb1 shiftb2 vss rppd w=0.5u l=2250u
xrsb3 shiftb2 shiftb3 vss rppd w=0.5u l=2250u
xrsb4 shiftb3 gateb vss rppd w=0.5u l=2250u
xcsb drnb gateb cap_cmim w=36u l=36u
* bypass, sized for 54 deg in the follower loop at tt
xmsb gateb vsh vss vss sg13_lv_nmos w=4u l=8u
* shift sink, servoed, wide for a low V_DSsat

* replica b
xm4b repb gateb s2 vss sg13_lv_nmos w=4.5u l=5u ng=9
* 9:7 against M2 makes up for M1's body effect (gain 1/n)
xm3b in1b inn repb vss sg13_lv_nmos w=18u l=2u ng=9
* same density as M1, so its source tracks the follower output

* mirror 1 b, gain 2
xp1b in1b in1b deg1b vdd sg13_lv_pmos w=2u l=1u
* uncascoded weak-inversion diode
xr1b vdd deg1b vss rppd w=0.5u l=500u
* gm*R near 1.7, the drop small enough that M3 keeps its V_DS at ss_hot
xp1ba in2b in1b deg1ba vdd sg13_lv_pmos w=2u l=1u
xr1ba vdd deg1ba vss rppd w=0.5u l=500u
xz1ba vdd deg1ba cap_cmim w=47.5u l=47.5u
xp1bb in2b in1b deg1bb vdd sg13_lv_pmos w=2u l=1u
xr1bb vdd deg1bb vss rppd w=0.5u l=500u
xz1bb vdd deg1bb cap_cmim w=47.5u l=47.5u
xp1bc ncm in1b deg1bc vdd sg13_lv_pmos w=2u l=1u
xr1bc vdd deg1bc vss rppd w=0.5u l=500u
* one unit into the shared sink reference
* the bypass caps (3.4 pF) place a zero near 190 kHz that offsets the follower's lag and the drawn wiring's

* mirror 2 b, gain 2
xn2b in2b in2b deg2b vss sg13_lv_nmos w=2u l=2u
xr2b deg2b vss vss rppd w=0.5u l=250u
* gm*R near 1, 2u/2u units for matching, since mirror 2 led the DC error sum
xn2ba cas2b in2b deg2ba vss sg13_lv_nmos w=2u l=2u
xr2ba deg2ba vss vss rppd w=0.5u l=250u
xn2bb cas2b in2b deg2bb vss sg13_lv_nmos w=2u l=2u
xr2bb deg2bb vss vss rppd w=0.5u l=250u
xn2bc in3b vcn cas2b vss sg13_lv_nmos w=8u l=1u

* mirror 3 b, gain 2, low-voltage cascode on vc3
xp3b mid3b in3b vdd vdd sg13_lv_pmos w=1u l=1u
* narrow, so V_SG covers both devices' V_DSsat at ff_hot
xp3bc in3b vc3 mid3b vdd sg13_lv_pmos w=8u l=1u ng=2
* wide cascode, low V_DSsat
xp3bo out3b in3b vdd vdd sg13_lv_pmos w=2u l=1u ng=2
xp3boc inn vc3 out3b vdd sg13_lv_pmos w=16u l=1u ng=4

* output sink b
xnob sinkob ngk vss vss sg13_lv_nmos w=128u l=16u ng=8
* 4:1 against xsk, so it takes what mirror 3 gives at DC
xnocb inn vcn sinkob vss sg13_lv_nmos w=8u l=8u ng=4

.ends scaler_c1
