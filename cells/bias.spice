* Bias: constant-gm core, 5-bit current DAC, master replica for vtune, scaler bias and vcm

.subckt bias d0 d1 d2 d3 d4 vtune vtail vcas vbn vbp vbias vcm vdd vss

* vcm law: V_GS of the vcm diode at I_S plus an rppd drop carrying I_S
.param vcm_drop = 0.18
* drop in volts at I_S = 0.5 uA (code 16), rppd w=0.5u gives about 509 Ohm per um of length
.param vcm_drop_l = {vcm_drop / 0.5e-6 / 509 * 1e-6}
* vcm diode: sg13_lv_nmos w=1u l=4u, the scaler bias unit (xvcmd below)

* constant-gm core
xp1 n1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=4
* unit PMOS, 1 uA, 1u fingers for every ratio below
xp2 pg pg vdd vdd sg13_lv_pmos w=4u l=8u ng=4
xc1 n1 vcas n1s vss sg13_lv_nmos w=4u l=2u
* wide enough that xn1 keeps 0.16 V of V_DS at ss_cold, where vcas is only 0.12 V above n1. At w=1u
* xn1 and xn2 sat in triode there, and no operating point converged without the transient fallback.
xn1 n1s n1 vss vss sg13_lv_nmos w=2u l=4u
* unit NMOS, the vtail law
xc2 pg vcas n2s vss sg13_lv_nmos w=16u l=2u ng=4
* four times xc1, so n2s sits 0.04 V higher to cover the drop across xrcore
xn2 n2s n1 nr vss sg13_lv_nmos w=16u l=4u ng=8
* 8:1 against xn1
xrcore nr vss vss rppd w=0.5u l=187u
* sets 1 uA at tt

* start-up
xsu1 st vss sx vdd sg13_lv_pmos w=0.15u l=20u
* weak pull-up, tens of nA
xsu2 sx vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xsd st vcas vss vss sg13_lv_nmos w=2u l=1u
* senses vcas, not n1: a core node can float up while the cascodes are still off
xsi pg st vss vss sg13_lv_nmos w=1u l=2u
* pulls pg down until vcas is up, so the PMOS copies turn on and the cascodes conduct

* vcas
xpcas vcas pg vdd vdd sg13_lv_pmos w=2u l=8u ng=2
* 0.5 uA
xncas vcas vcas vss vss sg13_lv_nmos w=0.5u l=16u
* long diode gives about V_GS(unit) + 0.2 V

* vtail and vbias
xptail vtail pg vdd vdd sg13_lv_pmos w=4u l=8u ng=4
xntail vtail vtail vss vss sg13_lv_nmos w=8u l=16u ng=2
* l=16u like the OTA tails, which take area for matching
xpbias vbias pg vdd vdd sg13_lv_pmos w=4u l=8u ng=4
xnbias vbias vbias vss vss sg13_lv_nmos w=2u l=4u

* DAC reference
xpdref dref pg vdd vdd sg13_lv_pmos w=1u l=8u
* quarter unit, 0.25 uA
xndref dref dref vss vss sg13_lv_nmos w=4u l=8u ng=8
* eight DAC units of 0.5u, 31 nA each

* DAC: 16 fixed units plus the binary bits
xufix ufix dref vss vss sg13_lv_nmos w=8u l=8u ng=16
xsfix sum vdd ufix vss sg13_lv_nmos w=8u l=0.5u ng=16
* always on, matches the drop of the bit switches
xu0 u0 dref vss vss sg13_lv_nmos w=0.5u l=8u
xs0 sum d0 u0 vss sg13_lv_nmos w=0.5u l=0.5u
xz0 vdd d0b u0 vss sg13_lv_nmos w=0.5u l=0.5u
* an off unit is steered to vdd, so its switch sees a negative V_GS. Left floating, the off
* switches leaked 0.11 uA at ff_hot, and code 0 gave 0.56 of code 16.
xu1 u1 dref vss vss sg13_lv_nmos w=1u l=8u ng=2
xs1 sum d1 u1 vss sg13_lv_nmos w=1u l=0.5u ng=2
xz1 vdd d1b u1 vss sg13_lv_nmos w=1u l=0.5u ng=2
xu2 u2 dref vss vss sg13_lv_nmos w=2u l=8u ng=4
xs2 sum d2 u2 vss sg13_lv_nmos w=2u l=0.5u ng=4
xz2 vdd d2b u2 vss sg13_lv_nmos w=2u l=0.5u ng=4
xu3 u3 dref vss vss sg13_lv_nmos w=4u l=8u ng=8
xs3 sum d3 u3 vss sg13_lv_nmos w=4u l=0.5u ng=8
xz3 vdd d3b u3 vss sg13_lv_nmos w=4u l=0.5u ng=8
xu4 u4 dref vss vss sg13_lv_nmos w=8u l=8u ng=16
xs4 sum d4 u4 vss sg13_lv_nmos w=8u l=0.5u ng=16
xz4 vdd d4b u4 vss sg13_lv_nmos w=8u l=0.5u ng=16
* bit inverters
xi0p d0b d0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi0n d0b d0 vss vss sg13_lv_nmos w=0.5u l=0.5u
xi1p d1b d1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi1n d1b d1 vss vss sg13_lv_nmos w=0.5u l=0.5u
xi2p d2b d2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi2n d2b d2 vss vss sg13_lv_nmos w=0.5u l=0.5u
xi3p d3b d3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi3n d3b d3 vss vss sg13_lv_nmos w=0.5u l=0.5u
xi4p d4b d4 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xi4n d4b d4 vss vss sg13_lv_nmos w=0.5u l=0.5u

xcdac pdac vcas sum vss sg13_lv_nmos w=4u l=1u
* holds the unit drains near their reference's V_DS
xpdac pdac pdac vdd vdd sg13_lv_pmos w=8u l=8u ng=8
* I_DAC = (16 + code) * 31 nA, 1 uA at code 16

* scaler bias, I_S = half a core unit at every code
xpbn vbn pg vdd vdd sg13_lv_pmos w=2u l=8u ng=2
* The follower's bandwidth went with I_DAC (band top 3.6 kHz at code 0 at tt), so I_S leaves the code out.
xnbn vbn vbn vss vss sg13_lv_nmos w=1u l=4u
xnbp vbp vbn vss vss sg13_lv_nmos w=1u l=4u
xpbp vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u
* wide, so the scaler's MY copies stay in weak inversion for headroom

* vcm
xpvcm vcm pg vdd vdd sg13_lv_pmos w=2u l=8u ng=2
* half a core unit, so vcm stays put when the code moves I_S
xrvcm vcm vcmd vss rppd w=0.5u l={vcm_drop_l}
xvcmd vcmd vcmd vss vss sg13_lv_nmos w=1u l=4u

* replica drive, va - vb = V_R about vcm
xpva va pg vdd vdd sg13_lv_pmos w=1u l=8u
* 0.25 uA, the mismatch against xnvb flows into vcm
xrva va vcm vss rppd w=0.5u l=398u
* 2 x 203 kOhm gives V_R = 97 mV at 0.24 uA, G16 = 4 uS
xrvb vcm vb vss rppd w=0.5u l=398u
xcvb vb vcas nvb vss sg13_lv_nmos w=1u l=2u
* cascode keeps V_R steady while vcm moves with the code
xnvb nvb dref vss vss sg13_lv_nmos w=4u l=8u ng=8

* master replica, half of one OTA input stage
xgl sensel va rsl vss sg13_lv_nmos w=48u l=6u ng=4
* four of the OTA's eight fingers
xgr senser vb rsr vss sg13_lv_nmos w=48u l=6u ng=4
xrl1 rsl rgate rl vss sg13_lv_nmos w=1u l=4u
* each half is two OTA half-MR devices in series, so the chain has half the OTA's conductance
xrl2 rl rgate rm vss sg13_lv_nmos w=1u l=4u
xrr1 rm rgate rr vss sg13_lv_nmos w=1u l=4u
xrr2 rr rgate rsr vss sg13_lv_nmos w=1u l=4u
xrd rgate rgate rm vss sg13_lv_nmos w=1u l=80u
* one finger of the OTA's gate diode at half its current
xrp rgate vtune vdd vdd sg13_lv_pmos w=1u l=10u
xrq rsinkt vtune vdd vdd sg13_lv_pmos w=1u l=10u
xrt rsinkt rsinkt rsink vss sg13_lv_nmos w=1u l=80u
xrn rsink rsink vss vss sg13_lv_nmos w=1u l=4u
xrk rm rsink vss vss sg13_lv_nmos w=1u l=4u
* half the OTA's diode current return
xtl rsl vtail vss vss sg13_lv_nmos w=8u l=16u ng=2
* half the OTA tail
xtr rsr vtail vss vss sg13_lv_nmos w=8u l=16u ng=2

* target, twice I_DAC / 4
xpit err pdac vdd vdd sg13_lv_pmos w=4u l=8u ng=4

* loop amplifier, first stage compares the two group currents
xpsl sensel sensel vdd vdd sg13_lv_pmos w=4u l=8u ng=4
xpsr senser senser vdd vdd sg13_lv_pmos w=4u l=8u ng=4
xpxl nsl sensel vdd vdd sg13_lv_pmos w=4u l=8u ng=4
xnsl nsl nsl vss vss sg13_lv_nmos w=2u l=4u
xnxl err nsl vss vss sg13_lv_nmos w=2u l=4u
xpxr err senser vdd vdd sg13_lv_pmos w=4u l=8u ng=4
* err balances when the left group carries 2 x I_DAC / 4 more than the right one, and rises
* when G is low, so vtune falls and the gate diodes get more current

* second stage drives vtune
xamp vtune err vss vss sg13_lv_nmos w=0.8u l=4u
* narrow, so err sits near nsl and xnxl copies at its diode's V_DS. At w=2u err sat 0.1 V
* lower and the loop settled 7 to 13 % above its target at ff_hot.
xload vtune pg vdd vdd sg13_lv_pmos w=2u l=8u ng=2
* 0.5 uA
xcc vtune err cap_cmim w=50u l=50u
* Miller, about 3.7 pF, for the pole at the replica's gate diode. At 2.4 pF, with the replica's
* groups at l=6u and V_R at 97 mV, vtune rang for 80 us after start-up at ff_hot.
.ends bias
