# Design notes

Each entry is a failure met while designing, with its cause and the fix. Runs are plain ngspice or
`signoff sim` at tt unless a corner is named.

## Whole filter

- **Oscillation at about 700 kHz.** The first assembly of the ladder, with every block on transistors and the
  logic held static, went into a differential limit cycle of +-220 mV on node a. Neither the ladder with ideal
  capacitors in place of the scalers nor the scalers with the ladder's cross-coupling cut oscillated. One scaler
  alone, its inputs held only through 1e6 H inductors and loaded by 4.5 pF a side, also oscillated after a 50 nA
  kick and then collapsed into a dead state (follower outputs at 0 V). Cause: the scaler's current feedback closes
  a loop through the high-impedance node, with a loop gain of N*Cb/C_node (about 75) times the chain's response,
  so it crosses over far above the chain's poles. The AC impedance bench cannot show this. A plain 20 pF across
  the scaler's inputs made the lone scaler settle; 10 pF across each ladder node did not stop the filter.
  Fix: see the scaler entries below, and the scaler_step bench that now guards it.
- **Operating point of the whole filter.** ngspice's gmin and source stepping both failed on the whole circuit,
  and the transient fallback left node a 100 mV off balance while the inputs were at rest. Cause: the
  oscillation above (an unstable balance point) and the comparator's input gates, which only off switches hold
  while samp is low.

## Scaler

- **M1 uncascoded.** Phase error 2 deg at 3 kHz and 11 deg at 25 kHz. Weak-inversion sg13_lv_nmos have an
  output conductance of about I/1 V even at L = 8 um, so M1's drain loads the follower's high node. Fix: a
  cascode over M1 with a quiet gate (bcas).
- **Cascode gate bootstrapped from the replica source.** The follower loop got negative damping, with a phase lead
  growing with frequency and a peak near 100 kHz. Fix: bcas from a fixed bias (a vbp copy through 1.2 MOhm of
  rppd into a unit NMOS diode, decoupled by 1 pF).
- **Follower gain of 1/n.** M1's body sits on vss, so the follower gain is 0.87 and Ceq came out 12% low with
  M4:M2 = 8:7. Fix: M4:M2 = 9:7 (-1.3% at tt).
- **Residual lag at 16 kHz.** The follower and the mirror chain cost 1.2 deg at 16 kHz. Fix: 1.35 pF across each
  mirror 1 output degeneration resistor (a zero near 150 kHz). 0.9 pF under-compensates and 1.7 pF
  over-compensates by about 1 deg at 16 kHz, so the cancellation is sensitive.
- **Lead on the real bias.** With the bias cell's currents in place of the ideal ones the 1.35 pF bypass caps
  over-compensate: probed in the filter at tt and code 16 (0 V sources in series with each scaler), scaler_c1
  led 0.27 deg at 3 kHz and 1.9 deg at 20 kHz, scaler_c2 0.33 deg at 3 kHz, which raised the ladder's Q (see
  the band edge, attempt 3). Fix: 0.87 pF (a zero near 240 kHz); in place scaler_c1 then sits at -0.04 deg at
  3 kHz, -0.10 deg at 20 kHz and -0.54 deg at 300 Hz, scaler_c2 at +0.02 deg at 3 kHz. scaler_ac, now on the
  bias cell, gives a 1-degree band of 162 Hz to 34.6 kHz at tt.
- **Follower loop margin.** With a 0.5 pF shift bypass the follower loop had 38 deg of phase margin. Fix: 1.94 pF
  (54 deg at tt).
- **Corners.** At ss_cold the follower's high node sat at 0.99 V and its PMOS source left saturation. At
  ff_hot M2's V_GS is 0.06 V and the node sat at 0.55 V, which squeezed the cascode. V_GS2 plus I_S*R moved
  0.43 V between the corners, because the shift and bcas were bias currents times resistors. Fix: a servo. A
  replica half (copies of M1 with its gates split over inp and inn, MC, M2, MY, the shift supply, the shift
  resistor with its bypass and the shift sink) has its high node hr held V_SG(xpw) - V_SG(xpst) below vdd. That
  is the difference of two PMOS in weak inversion, so the thresholds cancel and the rest grows with temperature
  as MY's V_DSsat does (0.19 V at ss_cold, 0.24 V at tt, 0.30 V at ff_hot). The servo moves the shift current
  (vsh), so the shift is that target less V_GS of M2 at every corner. bcas is hr itself.
- **Shift current out of I1.** With MY feeding both I1 and the shift current, the shift current needed 0.1 to
  0.25 uA over the corners, more than MY gives at low I_S. Fix: own PMOS supplies (xmta, xmtb) for the shift
  current. Matched to a saturated copy of the sink they put 0.12 uA more into I1 at ff_hot, where the sinks sit
  near their V_DSsat. Fix: a second loop (nbal) sets the supplies so that the replica's M2 carries exactly a
  copy of MY's current. With M2r's drain on hr instead of a follower source, CLM alone made the replica 18 mV
  off the halves; the replica now has its own M1 and MC.
- **Servo target.** hr one PMOS V_SG below vdd spans 0.18 V (ff_hot) to 0.39 V (ss_cold), too little for MY
  at the first and too much for M1 at the second. A PMOS V_SG less an NMOS follower's V_GS fell to 0.02 V at
  ss_cold through the follower's body effect, and the servo ran into the rail. Fix: the PMOS pair above.
- **Servo loop.** Without a bypass across the replica's shift resistor the servo rang at ss_cold (hr 0.64 V at
  100 us and 0.94 V at 200 us of a power-up transient). Fix: the replica copies the 2 pF bypass, and vsh has
  5.4 pF.
- **Shift sink headroom.** The sink's V_DS is M2's V_GS, about 0.1 V at ff_hot, so the sink left saturation
  (-90 mV) and its 1 uS of output conductance cut the follower loop to 18 dB at 3 kHz and Ceq to 275 pF (-18%)
  at ff_hot. M2 and M4 at 1.75u/16u raised V_GS2 enough but cut the loop gain to 26 dB at tt (loss of 7.4 deg
  at 20 kHz). Fix: M2 and M4 at 3.5u/5u and 4.5u/5u with the mirror-1 bypass at 2.3 pF. ff_hot then gives Ceq
  305.6 pF and a band of 105 Hz to 35.4 kHz. The sink still sits 18 mV below its V_DSsat at ff_hot.
- **Mirror-chain headroom.** Mirror 3's cascode gate was its input current times 356 kOhm, 0.46 V at ff_hot, and
  mirror 3 sat 242 mV out of saturation there. Fix: a shared vc3 from a diode at mirror 3's density whose
  source is hr, so mirror 3's V_SD is the servo target. M3 lost its V_DS at ss_hot to mirror 1's degeneration.
  Fix: 750u instead of 1500u of rppd (gm*R near 1.3). The mirror-2 and output cascodes took vcas, which does not
  follow the scaler's currents.
- **Operating point at ss_cold.** With the scaler on the bias cell, gmin and source stepping failed at ss_cold
  (singular matrix at rppd-only nodes) and ngspice fell back on a transient operating point, while the scaler
  alone on ideal bias voltages and the bias cell alone both converged. Buffering vcas alone with an ideal source
  made the pair converge. Fix: the scaler makes its own NMOS cascode gate vcn (xcn1 on a level cn of
  V_GS(xna) - V_GS(xns), a few kT/q: 0.11, 0.17, 0.19 and 0.23 V at ss_cold, tt, ss_hot and ff_hot) and leaves
  the vcas port unused. Every scaler bench now converges at every corner without the fallback.
- **Follower bandwidth against the code.** With I_S = I_DAC/2 the follower's gm followed the code: at tt the
  band reached 3.6 kHz at code 0 and the scaler led 1.6 deg at 20 kHz at code 31. Fix: I_S from the core
  (xpbn on pg), so scaler_ac is the same at every code. The output stage carries about 2.6 uA at tt and 1.4 uA
  at ss_cold, against 0.77 uA for 1.3 times the largest trial current.
- **scaler_c2 in place.** With the same mirror-1 bypass as scaler_c1 the smaller Cb left scaler_c2 leading 0.08
  to 0.12 deg at 3 kHz in the filter, and with the bypass area scaled with Ceq it lagged 0.11 deg. Fix: area as
  Ceq^0.4 in tools/make_scaler_c2.py.
- **Band top at ss_cold.** With MY at 5.5u/8u (I1 0.15 uA at tt) scaler_ac at ss_cold reached 11.9 kHz
  (2.2 deg at 20 kHz) and, once I_S came from the core, ff_hot 16.3 kHz. Fix: MY at 7u/8u and the mirror-1
  bypass at 1.85 pF (a zero near 230 kHz), which also holds both scalers within 0.04 deg of a capacitor at
  3 kHz in place. scaler_c2's bypass area goes as Ceq^0.2 (Ceq^0.4 had scaler_c2 lagging 0.11 deg at ss_hot
  with this zero). Each scaler now draws 12.3 uA at tt (scaler_ac, idd_ua), above the 6 uA of the budget.
### Servo revision

The entries from here to the end of this section describe the revised scaler_c1, which is the cell in
cells/scaler_c1.spice: the servo drives vsh through xpref into xrvs, M2 and M4 share a 20 kOhm source, the
output sinks copy a shared reference, and mirror 2 is built from 2u/2u units. The older servo, still on main,
calibrates but misses scaler_saturation, fvf_loop_gain and the common-mode current.

- **Servo oscillation at power-up.** In the calibrated bench's power-up (50 us supply ramp from 0 V with uic)
  the revision did not reach its operating point: at tt, 100 us after the ramp, hr sat at 0.34 V, drna at
  0.31 V and srca at 0.13 V, where the operating point has hr at 0.97 V. Node a's first trial then ramped
  about 20 times faster than G*Vref/Ceq and calibration landed at code 8 at ss_hot (-40.7%). This was not a
  second stable state but a relaxation oscillation of the servo, which was unstable at its operating point.
  Broken at xpref's gate (scaler on the bias cell, tt, schematic), the servo loop crossed 0 dB at 100 kHz
  with -259 deg of phase. In each cycle vsx walks down on xnm's 35 nA for about 50 us with xpref off, vsh
  near 0 V and hr collapsed onto gr. Once xpref conducts, hr overshoots to about 1.08 V, xpst pulls vsx up
  to 1.0 V within a few us, vsh falls to 0 V and hr collapses again. The period is about 70 us at tt, 35 us
  at ff_hot and 80 us at ss_hot (power-up of the whole filter, 300 us). At the operating point a 50 nA
  kick of 2 us into vsx starts the same cycle, and a 5 nA kick starts an oscillation near 80 kHz that grows
  into it. gr reaches the rail only for a few us of each cycle, and the servo's sign is right throughout.
  The servo's plant from vsh to hr has a gain of about 20 with a pole near 18 kHz (the replica's shift
  resistor against xcsr), and without xcsr the replica's own follower loop peaks near 120 kHz, so the
  servo has to cross over below about 40 kHz.
  Fix: xpst and xnm at an eighth of the current (1.1u/1u and 0.5u/384u, about 4.4 nA), xnm3 and the
  returns (xpr1, xpr2 at 1u/8u) with them, and xcs at 21.6 pF behind 250 kOhm of rppd (xrz, a zero near
  30 kHz). The servo loop then has 67 deg at 22 kHz at tt and 55 deg at 40 kHz at ss_cold, with 6 dB of
  gain margin at ss_cold, and the 50 nA kick dies out in about 30 us at tt and ss_hot. Such a servo slews
  only at xnm's 4.4 nA over 21.6 pF, about 0.2 V/ms, and with xcs to vdd vsx started near vdd with xpref
  off, so the power-up took 0.5 ms at ff_hot and 1.2 ms at ss_hot. xcs therefore goes to vss: vsx starts
  at 0 V, hr starts above its target, and xpst, which then carries far more than its 4.4 nA, brings vsx up
  to its operating point.
  The scaler_powerup bench checks it. It ramps the supply of the whole filter from 0 V with the logic as
  the calibration holds it (cal, rst_int and samp high, code 16) and compares hr, drna, srca and gatea of
  all three scalers 250 us after the ramp with the filter's operating point. The largest distance is
  0.0004 mV at tt, 0.003 mV at ff_hot and 0.005 mV at ss_hot (schematic). At ss_cold the whole filter's
  operating point does not converge (gmin and source stepping fail, with the cells on main as well), so
  the bench prints no figure there. In a 600 us run at ss_cold the four nodes are
  within 0.08 mV of their final values at 300 us.
  Taken from the same runs, the four nodes come within 5 mV of their final values 95 us (ff_hot), 147 us
  (tt), 176 us (ss_hot) and 224 us (ss_cold) after the ramp. The calibration's first trial starts 147 us
  after the ramp, when hr is still 40 mV low at ss_hot and 0.36 V low at ss_cold. With a 2 ms supply ramp
  the servo follows the supply and hr is within 1 mV of its final value 100 us after the ramp at tt and
  ss_cold.
- **Start-up paths, attempts.** Each row was a power-up of the whole filter (300 us, schematic). The
  stable servo means the sizes of the fix above.

  | Change | Result |
  |---|---|
  | stable servo, xcs to vdd, PMOS from vdd into vsh with its gate on hr (0.5u/10u) | a 12 us limit cycle at tt in which the shift sinks take gr to the rail |
  | stable servo, xcs to vdd, hr-low detector (PMOS on hr against a vbn sink) switching a 0.5u/4u sink on vsx | a 20 us limit cycle at tt and ff_hot, vsx between 0.03 and 0.66 V |
  | the same with a 0.5u/64u sink | a 100 us limit cycle at tt, with gr near the rail for much of it |
  | stable servo, xcs to vss, detector current mirrored 1:1 onto vsx | settles 120 us after the ramp at ss_cold, but its leakage lifts hr by 24 mV at ff_hot |
  | the same, detector against a vbn sink switching a 0.5u/64u sink | the ss_cold run stops at 27 us (timestep too small) |
  | xcs's bottom plate on a PMOS diode at xpref's density (about 140 nA) | tt settles 50 us after the ramp, but the diode sits 132 mV below (ff_hot) to 210 mV above (ss_cold) vsx's operating point, and in series with xcs it leaves -12 to 37 deg at ss_cold |
  | 2 MOhm in xpst's source | xpst lifts vsx at 1.6 mV/us at most, settling takes 180 us (ss_hot) to 250 us (ss_cold) after the ramp, and hr's target rises by 16 mV |
  | xcs split 3:1 between vss and vdd | vsx overshoots further at ss_hot (0.56 V against 0.50 V) and hr is still 0.18 V low 250 us after the ramp |
  | stable servo at a quarter of the current instead of an eighth | 20 deg at ss_cold |

  Every path that acts while hr is far from its target meets the servo's plant with a gain near 20 and a
  lag near 10 us, so it either overshoots into a new cycle or leaks into vsx at the operating point. Starting
  vsx at 0 V needs no device.
- **fvf_loop at ss_cold after the servo fix.** fvf_loop_gain fell from 30.2 to 29.7 dB at ss_cold (row
  missed by 0.3 dB), and by up to 0.3 dB at the other corners. fvf_loop breaks half a alone, so its
  injected current runs through s2 into the replica's M2r, and the revised servo, which had 47 dB of loop
  gain at 3 kHz, held hr and vsh still against it. The stable servo has 18 to 24 dB there. Attempts (ss_cold
  gain, then scaler_op's worst margin at ff_hot):

  | Change | fvf_loop gain at ss_cold | scaler_op at ff_hot |
  |---|---|---|
  | none | 29.72 dB | 52.6 mV |
  | servo at 1.5 times the current | 29.79 dB | 52.6 mV |
  | xpst at 1.15u, 1.25u (hr's target up by a few mV) | 29.77, 29.86 dB | 51.6, 49.3 mV |
  | xrs2 at 17 kOhm | 29.93 dB | 47.7 mV (xmsa) |
  | M2r and xm2c on their own 65 kOhm source | 30.20 dB | 40.0 mV (xmsa, s2 falls to 32 mV) |
  | the same with xrs2 at 28.75 kOhm, s2 back at its drop | 29.20 dB | 52.6 mV |
  | returns at 4u/4u, or xcs to vdd | 29.71 dB | |
  | xm2c alone on its own 131 kOhm source, xrs2 at 23.5 kOhm | 32.05 dB | 52.0 mV, but 48.5 mV at ss_cold (xnoa) |
  | the same with xrs2 at 22.5 to 25 kOhm and xrs2c at 125 to 131 kOhm | 31.9 dB and up | 47.5 to 53.1 mV at ss_cold and ff_hot, never both above 50 |

  The path that costs the loop gain runs from s2 through xm2c and nbal to the shift supplies, which feed
  drna directly. With xm2c's source held at s2's DC voltage by an ideal source (a diagnosis only) the bench
  reads 32.1 dB at ss_cold, and with M2r's instead 25.8 dB. xm2c on its own source would close this row, but the small drop difference
  between s2 and s2c moves gr, and with it mirror 3 and the output sinks, by enough to cost 2 to 3 mV of
  margin at ss_cold or ff_hot. It needs s2c to track s2 across the corners better than one resistor ratio
  does.
- **Saturation at ff_hot.** PSP's V_DSsat of an sg13_lv device never falls below about 0.13 V at 85 C, however
  weak its inversion, so a node that sits one NMOS V_GS above vss leaves no 50 mV for a transistor below it.
  scaler_op on the merged cells read -6 mV at ff_hot (shift sinks, V_DS = V_GS2 = 0.144 V) and 22 mV at tt
  (xcns). A diode in weak inversion fails the same way (a 4u/4u NMOS at 250 nA has V_GS 0.117 V and V_DSsat
  0.135 V at ff_hot), so every reference diode now works in strong inversion or is replaced by a follower.
- **Shift sink, attempts.** M2 and M4 at l=10u and l=20u raised V_GS2 at ff_hot to 0.17 and 0.22 V, but
  scaler_ac at tt then gave a band top of 19.7 and 7.3 kHz, with a lead of 1.0 and 3.1 deg at 20 kHz.
  Fix: M2, M4 and their replica copies share a 20 kOhm source (s2). The halves' signal currents cancel in
  it, and its drop of 21 mV (ss_cold) to 49 mV (ff_hot) lifts gatea to 0.19 V at ff_hot. The shift sinks
  are 4u/8u for a low V_DSsat. fvf_loop breaks half a alone, so its injected current does run through s2
  and the bench reads about 1 dB less loop gain than the differential mode has.
- **Servo and balance nodes.** vsh is the shift sinks' V_GS (0.13 V at ff_hot), and the NMOS that pulled it
  down sat at that V_DS. Now xpst feeds vsx against a sink on vbn, vsx carries the servo's capacitor, and
  xpref drives vsh into 2 MOhm of rppd (the sizes are in the power-up entry above). The balance node nbal sat at V_GS of a 1u/4u xnd (0.18 V at
  ff_hot, xm2c 36 mV), so xnd is 0.5u/16u. The cascode level cn is taken by a resistor (xrcn) instead of xcns.
- **Common-mode current.** The output sinks were a vbn copy of 3.6 I_S while mirror 3 gives 8 I(M3), so the
  scaler pushed 0.6 uA (tt) to 1.5 uA (ff_hot) into its nodes. Fix: one extra mirror-1 unit per half (xp1ac,
  xp1bc) feeds a shared node ncm, where the signal cancels. xsk carries 2 I(M3) under a cascode of the output
  cascode's density and finger width, a follower (xsf) closes its loop, and the sinks copy it 4:1. The DC
  common-mode current is now within 71 nA at every corner and code (scaler_op, cm_current_na).
- **Mirror 3 at ff_hot.** In a low-voltage cascode the diode's V_SG must cover both devices' V_DSsat. At
  2u/1u and 2 uA that left 35 mV at ff_hot for two margins. Fix: 1u/1u diode units (V_SG 0.48 V) with 8u
  cascodes. vc3 is unchanged.
- **Top of the window at ss_hot.** M3 sat 2 mV out of saturation at rest because mirror 1's drop was 0.13 V.
  Fix: mirror 1 in 2u/1u units over 500u of rppd (gm*R near 1.7) with 2.8 pF bypass caps, the same zero near
  230 kHz, and MC at 3u/1u for M1.
- **band_low at ff_hot.** With the new sinks at 64u/8u the sink stack gave 19 MOhm at ff_hot and band_low
  read 319 Hz (scaler_ac, ff_hot). Fix: 128u/16u sinks in 16u fingers, 194 Hz, and xsf at 0.5u/160u so xskc
  keeps its V_DS. The sink's loss also sets node a's integrator phase at ff_hot (inplace, 0.131 deg).
  Sinks at 160u/24u in 20u fingers gave 117 Hz and 0.107 deg, with 50.5 mV of saturation margin at ss_cold
  (xnoa) and node b at tt moved from -0.068 to -0.087 deg, because the scaler's loss had been hiding part
  of the OTAs' own phase. The sensitivity run's first operating point at ss_hot then fell back on the
  transient operating point, so the sinks stay at 128u/16u.
- **DC error.** By gate-source sensitivity (`signoff sim tools/sensitivity.toml sensitivity_scaler_c1`) the
  cells above gave 188 nA at tt and 165 nA at ss_hot, led by mirror 2 (113 nA), mirror 3 (80 nA), M2 (70 nA)
  and M4 (64 nA). Mirror 2 in 2u/2u units gives 163 nA at tt and 142 nA at ss_hot, against 35 nA. Mirror 3
  in 2u/2u as well gave 118 nA at ss_hot, but at tt two of the sensitivity run's stepped operating points
  then fell back on the transient operating point, so it was left out. The output stage carries 2.5 uA a
  half at tt, 1.4 uA at ss_cold and 4.0 uA at ff_hot (8 I(M3), I1 from the core), against 0.77 uA for 1.3
  times the largest trial current, and the error scales with it.
  With MY and its copies at 3.5u/8u (I1 halved) the scaler draws 7.6 uA at tt (scaler_ac), but the follower
  loop falls to 26.7 dB at 3 kHz at tt (fvf_loop), band_high drops to 3985 Hz at tt, and scaler_op reads
  -32.6 mV at ff_hot (xp3bc). A cut of the output bias therefore needs the follower loop sized again (M2,
  the level shift and its bypass), and it was not taken.
- **Shift sink against the output sink.** A better shift sink (higher output resistance) moved band_low from
  15 Hz to 250 Hz, because the output sink's 20 to 47 nS of output conductance had been cancelled only by the
  stacked shift sink's finite output resistance. The output sinks now copy mirror 3's own current (see the common-mode current above).
- **vcm law.** The default law (w=4u l=2u diode, 0.25 V drop) gave vcm of 0.445, 0.426 and 0.497 V at tt,
  ss_cold and ff_hot, the wrong way between tt and ss_cold. Fix: the V_GS of the scaler's unit NMOS (w=1u l=4u)
  at I_S plus 0.18 V, which gives 0.49, 0.58, 0.41 and 0.53 V at tt, ss_cold, ff_hot and ss_hot with an ideal I_S.
  On the bias cell vcm followed I_DAC (0.36 V at code 0, 0.59 V at code 31, tt). Fix: half a core unit, so vcm
  holds 0.483 V at tt at every code (0.478 V at ss_cold, 0.502 V at ff_hot, 0.539 V at ss_hot).
- **Figures (schematic, code 16, the same at codes 0 and 31).**

  | Bench | tt | ss_cold | ff_hot | ss_hot |
  |---|---|---|---|---|
  | scaler_ac band, rest (Hz) | 31 to 34.7k | 42 to 20.3k | 190 to 51.2k | 139 to 36.2k |
  | scaler_ac ceq_error, rest | +2.9% | +12.0% | -7.1% | +10.7% |
  | scaler_ac at +-210 mV | -4.0%, +0.20 deg at 3 kHz | -5.3 deg at 3 kHz | -0.9%, +0.50 deg | +2.9 deg at 3 kHz |
  | fvf_loop margin (deg) | 50.7 | 48.3 | 52.7 | 47.8 |
  | fvf_loop gain at 3 kHz / 20 kHz (dB) | 30.5 / 25.6 | 29.7 / 23.9 | 31.0 / 26.9 | 32.7 / 25.0 |
  | scaler_step ring_ratio, collapsed | 5.8e-6, 0 | 6.4e-6, 0 | 4.1e-5, 0 | 2.0e-5, 0 |
  | worst saturation margin, scaler_op (mV) | 55.7 (xp3a) | 51.0 (xnoa) | 52.6 (xnoca) | 68.9 (xn2ac) |
  | DC common-mode current, scaler_op (nA) | -9 | -58 | +70 | +3 |
  | supply, scaler_ac idd_ua (uA) | 12.8 | 7.7 | 19.7 | 13.1 |
  | servo loop at xpref's gate, scaler on the bias cell | 67 deg at 22 kHz | 55 deg at 40 kHz | | |
  | power-up in the filter, hr, drna, srca, gatea within 5 mV (us after the ramp) | 147 | 224 | 95 | 176 |

  ss_cold and ss_hot rest bands come from tools/ceq.py on the rest run alone, because the post stops on the
  offset runs there. In the filter at tt (inplace, code_sweep) the integrators sit within 0.07 deg at
  3 kHz (0.068 deg), the ladder model within 0.10% (0.097%), and the AC edge is 2875 and 3050 Hz at codes
  16 and 18, rising with every code. The following in-filter figures were taken before the servo change.
  At ff_hot the integrator at node a read 0.131 deg (Gba at +0.074 deg and node a at -0.057 deg, of which
  scaler_c1 gave -0.036 deg through its loss), the ladder model 0.48%, and the edge rose from 1887 Hz
  (code 0) to 5300 Hz (code 31). At ss_hot they read 0.036 deg, 0.28% and 1192 to 3557 Hz. fvf_loop gave
  50.2 deg and 32.2 dB at ff_wcs and 51.1 deg and 32.9 dB at ff_hot_low.
- **Calibration.** The calibrated bench (schematic) gives:

  | | tt | ss_cold | ff_hot | ss_hot |
  |---|---|---|---|---|
  | code, band edge error | 18, +1.66% | 27, +1.75% | 11, +2.57% | 24, +0.02% |
  | cell before the revision | 16, -2.18% | 27, +4.19% | 8 and 7, -5.70% | 20, -8.13% |
  | node a's ramp against G*Vref/338.7 pF | 0.93 | 0.72 (0.71 in the first trial) | 1.18 | 0.74 |
  | strobe_cm_worst_mv | 1.2 | 3.1 | 1.5 | 63.9 (86.0 before) |

  The ramp ratio is the same in every trial, the first one 147 us after the ramp included, except at
  ss_cold, where hr is still settling and the first trial ramps 2% slower. The rest of the ratio is node a's
  other capacitance and the OTAs' G at the corner. strobe_common_mode is still missed at ss_hot.
- **Open.** The +-210 mV runs leave the 1-degree band at 3 kHz at ss_cold and ss_hot, both at 1.08 V. At
  ss_cold the low side's M2 keeps 0.02 V of V_DS (inn 0.285 V less V_GS1 of 0.27 V, over s2), so M2 and
  M4 work in triode, where a few mV between repb and srcb become a negative conductance through the mirror
  gain of 8. It needs about 0.1 V more, and the high side has only 0.06 V to give. At ss_hot (vcm 0.543 V)
  the high side's M1, M3 and output cascode sit 80 to 100 mV in triode and the low side's output cascode 67 mV,
  so the window is about 0.17 V short. Closing it needs a follower window that the cascoded M1 and the
  servo target do not leave at 1.08 V (see the follower window below). A lower V_SD target alone costs
  mirror 3's diode its margin, and an output bias cut toward 0.8 uA, which also serves the DC error, is
  not tried yet. The scaler's DC error (142 to 163 nA) is 4 to 5
  times the 35 nA budget, and each scaler draws 12.8 uA at tt against 6 uA. With the servo fix the offset
  runs read -5.3 deg at ss_cold and +2.9 deg at ss_hot at 3 kHz (scaler_ac), and the DC error 163 nA at
  tt and 142 nA at ss_hot (sensitivity_scaler_c1), as before it.
- **Offset runs against vcm.** With vcm_drop at 0.22 V instead of 0.18 V (vcm 0.524 V at ss_cold, about
  30 mV up at every corner) the scaler alone on the bias cell holds 3 kHz in band at ss_cold (-0.90 deg at
  +-210 mV, Ceq -8.2%), and tt and ff_hot improve (-1.0% and -0.7% at +-210 mV, band_low 153 Hz at
  ff_hot), but ss_hot gets worse (+7.5 deg at 3 kHz). At ss_hot no vcm fits: the high side needs vcm below
  about 0.38 V (hr 0.81 V less V_GS of MC, M1's V_DSsat and 0.21 V, plus V_GS1) and the low side above
  about 0.51 V. vcm_drop stays at 0.18 V, because vcm also sets the OTAs' output window, which is already
  short at its top at 1.08 V.
- **Crossings (scaler_op, scaler_ac, fvf_loop on the crossings configuration).** ff_wcs gives 40.2 mV of
  saturation margin (shift sinks, the core current is lowest there), and 26 kOhm under s2 lifts it to
  41.7 mV (then mirror 3's cascode) but takes fvf_loop at ss_cold to 29.9 dB, so s2 stays at 20 kOhm.
  ff_hot_low gives 50.5 mV and ss_bcs 59.2 mV. scaler_ac at ff_wcs now holds every run in band (170 Hz to
  44.2 kHz, -5.3% at +-210 mV), and the offset runs at ff_hot_low (+1.7 deg at 3 kHz) and ss_bcs
  (-2.5 deg) still leave it, for the reasons above.
- **Follower window at 1.08 V.** The offset runs were read on scaler_op's deck with scaler_ac's offsets
  (code 16, schematic). A +-210 mV offset takes 210 mV of V_DS from one device of each stack and gives it to
  the other, so a stack holds the offset only if its two rest margins add up to 420 mV. At ss_hot they add up
  to 248 mV for M1 and M2 (66 and 182 mV), 283 mV for M3 and M4, and the output node has 193 mV above it
  (xp3ao and xp3aoc) and 221 mV below it (xnob and xnocb) against 210 mV each. So at ss_hot the offset runs
  cannot keep this stack in saturation at 1.08 V, whatever vcm is. At ss_cold only the low side's M2 and M4
  leave saturation (-79 mV), and the window is centred when vcm is near 0.585 V (M1 -8 mV, M2 +4 mV).
- **Attempts at the ss_cold offset runs.** Each row below changes scaler_c1 alone. The phase is read at
  3 kHz in scaler_ac's offset runs, and the margin is scaler_op's worst at codes 0, 16 and 31.

  | Change | ss_cold phase, +-210 mV | ss_hot phase | Worst scaler_op margin (mV) |
  |---|---|---|---|
  | none | -4.71 deg | +3.4 deg | 51.5 at ss_cold (xnoa) |
  | M1, M3 and xm1r at twice the fingers | -1.62 deg | not run | not run |
  | the same at four times | -0.62 deg, Ceq -6.7% | +4.90 deg | 23.1 at ss_hot (M1) |
  | twice, with xrs2 at 10 kOhm | -0.78 deg, Ceq -7.6% | +4.18 deg | 28.6 at ff_hot (xmsa), 44.7 at ss_hot (M1) |
  | four times, MC and xmcr at 12u/1u | -1.12 deg | +2.5 deg | 6.6 at ff_hot (MC) |
  | four times, MC and xmcr at 6u/1u | in band, Ceq -6.3% | not run | 45.5 at ff_hot (xmcb) |
  | four times, xpst at 6u/1u | in band, Ceq -6.5% | +4.35 deg | 36.7 at ff_hot (xp3a), 47.1 at tt |
  | three times, xpst at 6u/1u | falls back | +4.03 deg | 37.0 at ff_hot (xp3a) |

  The wider M1 lowers V_GS1, which lifts srcb at ss_cold but takes the same V_DS from M1 at ss_hot. A wider
  MC gives M1 that V_DS back, but MC's own margin is its V_GS less V_DSsat, which is small at ff_hot. A lower
  servo target (xpst at 6u/1u) raises hr and vc3, which takes V_SD from mirror 3's diode. With MC at 6u/1u
  the ss_cold operating point at code 31 fell back on the transient operating point. None of these holds every
  rest margin, so scaler_c1 is unchanged.
- **Attempts with the vcm law.** Each row changes the vcm section of the bias cell alone. The vcm values and
  ota_gm's floor_error_na are at ss_cold and ff_hot at 1.08 V, ss_hot and tt.

  | Law | vcm (V) | floor_error_na | Scaler |
  |---|---|---|---|
  | 1u/4u diode, 0.18 V drop (now) | 0.495, 0.494, 0.543, 0.485 | 15.2, 99.7, 154, 0.6 | ss_cold -4.71 deg |
  | 1u/4u diode, 0.20 V drop | 0.519 at ff_hot | 241 at ff_hot | ss_cold -1.98 deg |
  | 1u/4u diode, 0.22 V drop | 0.524 at ss_cold, 0.543 at ff_hot | 4.2 at ss_cold, 479 at ff_hot | ss_cold -0.90 deg, ss_hot +7.5 deg |
  | 16u/4u diode, 0.27 V drop | 0.448, 0.437, 0.475, 0.432 | 35.5, 12.0, 8.0, 1.4 | not run |
  | two stacked 4u/4u diodes, 0.02 V drop | 0.625, 0.382, 0.499, 0.493 | 15.7, 8.4, 23.0, 0.6 | ff_hot at rest +1.09 deg |
  | two stacked 6u/4u diodes, 0.02 V drop | 0.610, 0.345, 0.467, 0.467 | 4.0, 22.0, 5.7, 0.6 | ss_cold +0.86 deg, ff_hot falls back |

  A single diode changes the slope between ss_cold and ss_hot too little (-48 mV now, -27 mV with the 16u/4u
  diode). Stacked diodes give the slope ss_cold needs, but they also double the process slope, and ff_hot's
  vcm falls below the scaler's floor. The law stays as it is. A law that rises by about 80 mV at ss_cold and
  holds at ff_hot needs a drop that falls with temperature without following the process twice, for
  example a drop carried by a current set from a V_GS. Note that a lower vcm at the hot corners lowers the
  OTAs' floor_error_na (154 to 5.7 nA at ss_hot).

- **Integrator phase with the merged OTA.** In the sign-off run before this change (schematic, revised scaler
  and the OTA with its 1.08 V output window) node a's integrator read 0.118 deg at ss_cold and 0.105 deg at
  ff_hot. The mirror-1 bypass caps of scaler_c1 at 47 um instead of 43 um moved node a by about -0.1 deg and
  took node c to -0.130 deg at ss_hot. At 44.5 um inplace gives 0.078, 0.076, 0.038 and 0.006 deg at node a
  and 0.029, 0.006, -0.026 and -0.056 deg at node c (ss_cold, ff_hot, tt, ss_hot), and scaler_ac's band
  top rises to 39.3 kHz at tt and 56.9 kHz at ff_hot. scaler_c2 keeps its bypass, since make_scaler_c2.py
  now sizes it from a fixed 43 um side; node b stays at -0.042 deg at tt.

## OTA, CMFB and bias

- **Master replica of MR alone.** The first replica forced equal group currents with the target current injected
  into its tails, so it measured MR alone, not MR in series with the groups' 1/gm, and G followed
  g_MR/(1 + 2 g_MR/gm): tune_high was +33%. Fix: equal tails, and the loop compares the left-minus-right group
  current with 2 x I_DAC/4, so the replica sees the OTA's own degeneration (+42.6% at tt).
- **Ratios by unequal finger widths.** A DAC of w=8u against a w=4u diode was 37% off in weak inversion
  (narrow-width threshold shift). Fix: every ratioed mirror uses one finger width and ng.
- **Start-up.** The first start-up device injected from pg into n1 and stopped as soon as n1 rose, but the
  cascodes were still off because vcas comes from a core copy, so the core crept up for 230 us. Fix: the start-up
  device pulls pg to vss, which turns on every PMOS copy, vcas included (3 us at tt).
- **CMFB ratio.** The OTA sinks sit at V_DS = 0.1 V under the cascode while the CMFB diode sits at 0.3 V, and the
  short NMOS output resistance cut the ratio from 3 to 2.6, an 89 mV common-mode offset. Fix for now: sink
  width ratio 3.6:1 (-1.4 mV without the scaler, +21 mV with it). A diode-output CMFB leaves an offset of about
  0.4 V times any ratio error, so holding 5 mV over corners needs a high-gain CMFB output.
- **ota_gm bench.** Tying the outputs to vcm through 0 V sources put the OTA's DC output current into vcm, which
  moved 0.3 V. Fix: the outputs sit on a buffered copy of vcm.
- **Start-up at ss_cold.** With the 10 ms supply ramp the startup bench found the bias generator dead at
  ss_cold (it reports 1e6 us, the value it gives when I_S stays below half its tt value). The start-up device
  fired near 0.3 V of supply, n1 floated up to 0.31 V through xp1 while vcas was still at 0.05 V, so both
  cascodes stayed off, and n1 then held the start-up off for good. Fix: xsd senses vcas instead of n1, so the
  pull-down on pg stays on until the cascodes conduct. startup bench (schematic, with the core
  cascodes, MR and xamp below): 20.3 us at ss_cold, 18.1 us at tt, 19.2 us at ff_hot and 13.9 us at ss_hot,
  with the 10 ms ramp settled before its end at every corner.
- **DAC leakage at ff_hot.** At code 0 the off bit switches (V_GS = 0, V_DS about 0.37 V) leaked 0.11 uA
  into sum, so I_DAC at code 0 was 0.56 of its code-16 value instead of 0.50, and ota_gm gave -40.0% at ff_hot.
  Fix: each off unit is steered to vdd through a switch driven by the inverted bit, so the off switch sees a
  negative V_GS. ota_gm at ff_hot with this change alone: -45.2% (schematic). The DAC now draws its 47 units at every code.
- **ota_gm operating point.** The outputs sat on a copy of vcm, so the cmfb net had no DC path and the code-16
  OTA's output carried -0.49 uA of common-mode current at ss_cold. The outputs now meet through the two 0 V
  sources at a node that only the CMFB holds, as in the filter.
- **Bias core in triode at ss_cold.** vcas sat only 0.12 V above n1 at ss_cold, so the narrow cascodes (w=1u)
  left xn1 with 0.085 V of V_DS and xn2 with 0.02 V over its source, both below V_DSsat. The core current
  fell to 0.59 uA, and every operating point that held the bias with an OTA on vtune (ota_gm, cmfb_loop, the
  3 kHz phase deck) needed ngspice's transient fallback at ss_cold. Fix: xc1 at w=4u and xc2 at 16u, so n1s
  sits at 0.16 V and n2s 0.04 V higher, and xrcore at 187u to keep 0.97 uA at tt. The bias cell with an
  OTA now converges by gmin stepping at codes 0, 16 and 31 at ss_cold, and the whole filter's AC operating
  point at tt converges in about 5 s instead of 13 s.
- **gm_tune_high at ff_hot.** +34.9% with the first OTA (vtune reached 1.12 V at code 31), then +17.7% with
  the midpoint-referred MR, whose gate ran out of headroom at code 31 (1.25 V of 1.32 V). Two changes close
  it. MR is now W/L 1/8 (l=4u a half, the replica's chain likewise), since with 1/12 a gate swept from an
  ideal source needed 1.40 V for 1.4 x G16 at code 31. And xamp is narrowed to w=0.8u so err sits near nsl.
  At w=2u err sat 0.1 V lower, xnxl copied 3% short, and the replica settled 7 to 13% above its target at
  ff_hot, which compressed the code range. G16 at tt is trimmed back to 3.97 uS through V_R (xrva and xrvb
  at 355u). ota_gm (schematic): tt -48.1%/+44.5%, ss_cold -49.3%/+45.9%, ff_hot -46.7%/+42.0%. The whole
  filter's AC at tt gives 2885, 2988 and 3066 Hz at codes 15, 16 and 17. The excess phase of the OTA at
  3 kHz on the bias cell is -0.008, +0.007, -0.002 and -0.028 degree at tt, ff_hot, ss_hot and ss_cold.
  Before the core fix this change made the filter's AC operating point at tt fail (singular matrix), so it
  depends on that fix. The linearity cost is visible but inside the row: thd at tt gives 0.37% at code 16
  (schematic), against 0.24% with MR at 1/12.
- **gm_tune_high at ss_hot.** -46.9% at first, -32.9% with MR at 1/8, and -81.3% with the larger input
  groups of the offset budget (ota_gm, schematic). In every case vtune sits at the rail at code 31.
  vcm follows I_DAC, so at ss_hot it rises from 0.39 V at code 0 to 0.68 V at code 31, and mid rises
  with it. At code 31 this leaves M1 with dl - sl = 0.07 V (dl sits one PMOS V_SG below 1.08 V), so
  M1 leaves saturation, and the gate would need about mid + 0.68 V, above the supply. MR at W/L 1/6 still
  gave G at code 31 9.6% below code 16 (3.12 against 3.45 uS). A vcm that does not move with the code (for
  example held at its code-16 value) would give back about 0.13 V of gate and M1 headroom at code 31. This
  has not been simulated. Not met yet.
- **ota_gm bench.** The three bias blocks now run one at a time (the code bits are set between runs), since
  three in one matrix made the operating point fragile even where each converged alone. Every operating
  point of ota_gm converges without the transient fallback at tt, ss_cold, ff_hot and ss_hot.
- **Output stack over +-0.27 V a side.** ota_gm's floor_error_na holds the outputs at -0.27 V and +0.27 V
  about the node that the CMFB regulates (code 16) and prints the differential output current, and
  out_low_v the low output. The budget is 4 nA, 1% of G x Vref = 0.4 uA. ota_gm (schematic, before the offset sizing): tt 0.5 nA
  (0.221 V), ff_hot 3.5 nA (0.254 V), tt at 1.08 V 1.2 nA, ss_cold 30.5 nA (0.173 V), ss_hot 187 nA and
  ff_hot at 1.08 V 209 nA. At ss_cold the sink node sits at xal's V_GS (0.245 V), so the cascode xcl leaves
  saturation below about 0.35 V and the common mode sags 40 mV. At ss_hot and at 1.08 V the high side is the
  limit: vcm + 0.27 V reaches 0.82 V at ss_hot, while the PMOS output stack (xpol at about 0.26 V of V_SD,
  then xcol) tops out near 0.72 V. A 0.54 V window inside 1.08 V needs a sink reference near 0.12 V (an
  amplifier against a fixed reference instead of xal's V_GS), a PMOS mirror V_SD near 0.12 V, and vcm near
  0.47 V. Not fixed yet.
- **cmfb_loop at ss_hot.** Gaa and Gcb took their inputs from vcm, so nothing held the nodes differentially.
  At ss_hot the scaler's DC error pushed node a to 0.41 V and 0.80 V, the high side ran into the PMOS output
  stack, and the bench reported 51 mV and 61 mV of common-mode offset and 60 dB of loop gain. Fix: Gaa takes
  its inputs from node a as in the filter, and Gcb from node b, which at low frequency stands for the loop
  through node c. cm_offset at ss_hot is now 0.33 mV and 0.13 mV.
- **cmfb_loop at ss_cold.** Its operating point fell back to a transient one at ss_cold, also with the
  scalers removed. With three OTAs on node a it converged, with four it did not, and nodesets, gminsteps,
  srcsteps and itl1 did not help. At GOhm node resistances reltol=1e-4 asks more of Newton than the nodes
  can give, so the deck runs at ngspice's default reltol=1e-3, and source stepping converges. The loop
  figures at tt are unchanged to 0.01 deg. cmfb_loop (schematic, before the offset sizing): phase margin 76.8 deg at tt, 76.8 deg at
  ss_cold, 73.3 deg at ff_hot and 76.9 deg at ss_hot.
- **noise at ss_cold.** The whole filter's operating point at ss_cold falls back to a transient one, also at
  reltol=1e-3, and with the present OTA sizes even the fallback fails (timestep too small). The scaler has
  no working operating point at that corner yet. tt, ff_hot and ss_hot converge (noise, schematic, present
  cells: 227, 269 and 254 uVrms input-referred).
- **Offset budget.** A gate-source sensitivity run (each OTA gate stepped 1 mV through a 0 V source in the
  ota_gm setting at code 16, times 3.9 mV um/sqrt(WL) for NMOS and 2.2 for PMOS) gave a differential
  output DC error of 27.3 nA sigma at ss_hot (31.4 nA at tt): sinks 11.3 nA each, MN 9.8, M1 8.8, tails 6.3,
  MM 5.4, output mirrors 1.0 and xal 0.9. The sinks now take 452 um2 (w=26.6u l=17u, xnm and xno in the
  CMFB at the same finger width and L, so the 3.32 ratio holds), the input groups use 8u fingers at l=4u
  (the replica's groups likewise), and the tails take 64 um2 (w=8u l=8u, xntail and the replica's tails
  likewise). This gives 9.7 nA at ss_hot (16.0 nA at ff_hot, the worst corner): MN 3.6 nA each, tails 3.4, M1 3.1, sinks 2.7 and MM 1.6. With
  the sinks at 227 um2 and the Miller caps at 0.38 pF, node b's common-mode loop had 39.4 deg of margin at
  ff_hot, so the Miller caps grew to 0.8 pF a side. V_R (xrva and xrvb at 371u) brings G16 at tt back to
  3.99 uS. The tails have no headroom for degeneration at ss_cold code 0 (sl sits near 0.15 V). Widening
  xbt to 1.2u, to give back the output resistance that the longer vtail diode took, made the cmfb_loop
  operating point at ss_cold fall back again, so xbt stays at 1u. Not met yet (8 nA).
- **Whole filter's operating point at ss_cold.** After calibration samp is low, so the comparator's gates,
  threshold plates and divider sat between off switches, and its SR latch was bistable with both inputs high.
  At -40 C in ss the off switches conduct below ngspice's pivot tolerance, so gmin stepping, source stepping
  and the transient fallback all ended in a singular matrix (code_sweep at ss_cold stopped at code 0, and
  at code 26 once the gates were tied). A 1e12 Ohm shunt on every comparator node did not help while the
  latch was free; without the comparator, or with 1e14 Ohm from every node to ground, the operating point
  converged. Fix: the comparator samples whenever calibration is idle (samp or the complement of cal), so
  the gates sit on the divider and the plates on the threshold, and resetb is held low while idle. The
  comparator's sampb port became idle (driven from cal_off), since sampb is now made inside the cell. In
  operation node a now sees the two 1 pF sampling capacitors to the divider instead of the four-capacitor
  chain, 0.25 pF more across a 345 pF node. The divider costs 3 uA (idle at tt 132.4 uA). code_sweep
  (schematic) converges at every code at ss_cold by gmin stepping alone: 1198 Hz at code 0, 2332 Hz at
  code 16, 3438 Hz at code 31, no reversal. At tt it gives 2939 Hz at code 16 and 3120 Hz at code 18.
- **Integrator phase at ff_hot.** At ff_hot sinkl sat at xal's V_GS of 0.10 V, below the sink's V_DSsat of
  0.18 V, so xsl was in triode and ota_gm gave 138 MOhm (123 MOhm at ff_hot and 1.08 V). Gba's own output
  conductance then led its G into node a by 0.079 deg at 3 kHz, and with the scaler's loss node a reached
  0.104 deg (inplace, ff_hot). xal and xar at W/L 1/2 (4u/8u) lift sinkl to 0.12 V at ff_hot, and ota_gm
  gives 263 MOhm there (217 MOhm at 1.08 V), until the amplifier was replaced (below). Two other sizes
  were tried on ota_gm (schematic): xal at W/L 1 with l=8u lowered sinkl and gave 106 MOhm, and sinks at four times the W/L in the same
  area (w=53.2u l=8.5u) gave 230 MOhm but raised floor_error_na at ss_cold from 15.2 to 22.9 nA. The
  input switches in calsw were 0.5u/1u and sit near threshold at ss_cold, where with the OTA's input
  capacitance they lagged Gab by 0.05 deg at 3 kHz and node b reached -0.115 deg. They are now 2u/4u.
  inplace (schematic), integrator_phase_worst_deg: 0.093 at tt (node b), 0.064 at ss_cold (node b),
  0.088 at ff_hot (node a) and 0.037 at ss_hot (node a). At tt node b is Gab's lag of -0.055 deg against
  the scaler's lead of +0.039 deg.
- **Output stack over vcm - 0.27 V, and rout at ff_hot.** The NMOS regulating amplifier held sinkl at its own
  V_GS, which falls with temperature (0.24 V at ss_cold, 0.12 V at ff_hot), while the sink's V_DSsat rises with
  it. At ss_cold the low output (vcm - 0.27 V = 0.23 V) then sat below sinkl, and ota_gm's floor_error_na was
  16.1 nA. Fix: each sink is regulated by a PMOS pair against vrs, a vtail-derived current in a 640 kOhm
  rppd, which rises with temperature (0.10 V at ss_cold, 0.16 V at tt, 0.22 V at ff_hot). The pair's
  tail is the former xql current, so only the reference's 0.25 uA is added (idle at tt 134.4 uA). The
  reference was swept on ota_gm (schematic): at 530 kOhm the floor error was 0.96 nA at ss_cold and
  1.18 nA at ff_hot, at 640 kOhm 0.68 and 2.15 nA, and at 760 kOhm the ff_hot floor rose to 16.6 nA, where
  sinkl leaves the cascode too little V_DS at the low output. The mirror under the pair started at
  w=1u l=4u and added 8 nA to the OTA's DC error at tt (sensitivity, 23.7 against 22.3 nA); at w=2u l=8u
  the sum is 22.3 nA again. The output admittance stays capacitive up to 100 MHz at ff_hot and ss_cold,
  its phase within 0.1 deg of 90 deg (0.4 deg past 90 deg near 4 MHz with the NMOS amplifier).
- **Node b's phase at ff_hot with the higher rout.** With rout at 930 MOhm at ff_hot the output
  conductance no longer hid the OTA's own lag, and node b reached -0.107 deg (inplace, ff_hot, Gab at
  -0.090 deg). xrzl and xrzr at l=320u (163 kOhm, 7% above the tt cancellation) give every OTA about
  0.02 deg of lead at every corner. inplace (schematic), integrator_phase_worst_deg: 0.068 at tt (node b),
  0.056 at ss_cold (node a), 0.091 at ff_hot (node a) and 0.059 at ss_hot (node a).
- **Output stack over vcm + 0.27 V at 1.08 V.** ota_gm (schematic) gave floor_error_na = 153.4 nA at ss_hot and
  90.8 nA at fast, hot and 1.08 V (crossing ff_hot_low), with the output common mode pushed to 0.655 V and
  0.595 V. Two limits sat on the high side. The CMFB's diode loads held sense one PMOS V_SG below vdd
  (0.46 V at ss_hot), so the pair on the high output (gate at vcm + 0.27 V = 0.81 V, source near 0.64 V) had
  no drain voltage left and stopped conducting, and the CMFB balanced with the common mode 0.11 V high. With
  the common mode held at vcm by an ideal source in a plain ngspice copy of the bench, the PMOS stack alone
  still gave 12.2 nA at ss_hot, because xpol took 0.25 V of V_SD and xcol's V_DSsat 0.15 V more. A smaller
  V_SD from xb0 alone (w=2u instead of 1u) left the ss_hot floor at 156 nA, put xpol in triode (rout
  92 MOhm at ss_hot) and moved G16 at ss_hot to 3.43 uS (ota_gm, schematic). The fix has three parts. The
  CMFB's loads are folded (a 1.32 uA PMOS self-cascode source on sense and on ref, PMOS cascodes into the
  NMOS mirror), so sense sits about 0.15 V below vdd. The output mirrors work in moderate inversion at the
  same area (xpdl 64u/4u, xpol 80u/4u, xcol 80u/2u). The cascode bias diode is four of its former units
  (xb0 4u/16u, xb1 8u/2u) at a quarter of the current density each, which sets xpol's V_SD to 0.095 V at
  ss_cold, 0.13 V at tt, 0.15 V at ss_hot and 0.17 V at ff_hot, every one above its V_DSsat. xrq, xql and
  xqr copy the diode at four times their former width, and xrref is 6% shorter (1180u) to keep vrs where
  it was. ota_gm (schematic) floor_error_na: 0.42 nA at tt, 0.43 nA at ss_cold, 1.81 nA at ff_hot, 0.97 nA
  at ss_hot and 1.81 nA at ff_hot_low, with the output common mode within 4 mV of vcm at ss_hot and
  ff_hot_low. At ss_cold the common mode still sags 37 mV, where the low-side CMFB tail sits below its
  V_DSsat, and the floor there stays at 0.43 nA.
- **Folded CMFB at 1 uA.** With three bias units (1 uA) in each folded load, ref dropped out whenever the
  pairs drew more than the load, and code_sweep at tt found no operating point at code 0 (gmin and source
  stepping failed, the transient fallback stopped with timestep too small). Each half alone (the new OTA
  with the old CMFB, or the reverse) converged. Four units (1.32 uA, all that the pairs can draw) converge by
  gmin stepping at every code.
- **Second cascode bias diode.** The first version gave the output cascodes a diode of their own (0.3 uA
  from vtail, xb0 and xb1 left for the copies). ota_gm met at every corner with it, but code_sweep at
  ss_cold fell back on the transient operating point at every code from 22 to 31 (gmin and source stepping
  failed). With the mirrors as above and the cascodes on the old diode, or with the old OTA and the new
  CMFB, code 24 converged, and a second diode sized like the first still failed, so the extra branch
  itself was the trigger. The four-unit diode above replaces it, and code_sweep at ss_cold converges by
  gmin stepping at every code.
- **Mirror zero and G16 after the moderate-inversion mirrors.** xpdl's gm rose about fourfold, so xrzl at
  320u put the zero far below the mirror pole and G led by 0.14 deg at 3 kHz (an AC run of the ota_gm setting
  at 3 kHz, tt and ff_hot). integrator_phase at ff_hot was 0.211 deg (inplace, schematic). At 150u (76 kOhm)
  G's excess phase at 3 kHz is +0.017, +0.010, +0.023 and +0.019 deg at tt, ss_cold, ff_hot and ss_hot,
  against +0.009, -0.009, +0.023 and +0.016 deg before the change. xpdl's lower V_SG also lifts dl by 0.19 V
  (0.85 V at tt), which raised G16 at tt from 3.99 to 4.24 uS, so V_R is trimmed back (xrva and xrvb at
  395u, 4.00 uS). The longer V_R resistors slowed the bias start-up from 25.2 to 39.1 us at tt (startup,
  schematic, see below for its fix). The output mirrors' share of the DC error rose from 2.4 to 6.6 nA (xpdl) and 5.9 nA (xpol)
  each at tt (sensitivity_ota, 26.0 nA in all against 22.3 nA), and each CMFB draws 0.33 uA more (idle at
  tt 136.7 uA).
- **Calibration at ff_hot, open.** calibrated at ff_hot (schematic, with the sink reference at 530 kOhm and
  the 4 um2 mirrors of commit b13c63b) lands on code 8 (passes 8 and 7), -5.6%, where the untrimmed edge of
  3719 Hz asks for code 10, and node a's common mode at the strobe is up to 40.6 mV off vcm. Node a's ramp
  shows why. Its slope rises during every integration, by 8 to 16% over the trials near the threshold and
  by 42% at code 16, in both polarities. Early in each ramp the slope gives 303 to 310 pF for node a
  (G from ota_gm at the trial's code, 100 mV reference), the same as the 309.7 pF that inplace reads in
  AC. So node a takes less charge per volt as it swings (0.2 V a side at the 400 mV threshold), either
  because its capacitance falls or because a current grows with the swing. The ramp reaches the
  threshold early, and the search settles on a G that is too low for the small-signal band. The same sign and a larger size at ss_hot (-8.0%) fit the scaler's devices leaving saturation
  under the swing, since its margin at rest is already below zero at ff_hot and ss_hot (scaler_op). A
  CMFB with more DC gain would cut the strobe's common-mode error but not this code error.
- **Offset budget, open.** By gate-source sensitivity in the ota_gm setting (schematic) the OTA's differential
  DC error was 22.3 nA sigma at tt and 19.5 nA at ss_hot, and 26.0 nA and 23.4 nA once the output mirrors
  moved to moderate inversion. The input groups went first, at the same W/L. At l=8u (four times the area,
  which halves the groups' shares) ota_gm met at every corner (tune_high 43.2% at ss_hot, vtune at the rail at
  code 31), but code_sweep at ss_cold fell back on the transient operating point at code 6, and with xrzl at
  150u instead of 170u it converged while inplace missed at ff_hot (0.103 deg, node b). At l=6u (12u fingers,
  2.25 times the area, the replica's groups likewise at 48u/6u) every check holds with xrzl at 156u. Output
  mirrors at l=8u as well (four times the area) added about 0.07 deg of lead to G at 3 kHz at every corner.
  With xrzl at 121u inplace gave 0.092 deg at ff_hot and 0.094 deg at tt, both at node b, which leaves no room
  at either corner, so the mirrors stay at l=4u. With the larger replica groups and V_R at 97 mV, the vtune
  loop rang after start-up (startup, ff_hot, 81.5 us, vtune 0.88 to 1.00 V), so xcc went from 2.4 to 3.7 pF
  (25.8 us). sensitivity_ota then gave 23.0 nA at tt and 20.7 nA at ss_hot, with the tails the largest share
  (8.8 nA each at tt). The tails, the vtail diode and the replica's tails now sit at l=16u with their widths
  doubled (256 um2 a tail), and xbt at 2.1u/16u keeps vrs within 2% of its former value. sensitivity_ota gives
  20.4 nA at tt and 18.5 nA at ss_hot. At tt the shares are xpdl 6.6 nA each, sinks 6.5, MN 6.0, xpol 5.9, M1
  4.9, tails 4.4 and MM 2.3. Two further steps were tried and left out. Sinks at twice the area (w=37.6u
  l=24u, xnm and xno at 11.28u/24u) give 19.4 nA at tt (sinks 4.6 nA each), but cmfb_loop at ff_hot fell to
  41.8 deg, and with the Miller caps at 1.18 pF (28u) to bring it back to 58.5 deg, inplace gave 0.140 deg at
  ff_hot (node b) and ladder_model_error 0.510% at ss_hot. Output mirrors at l=6u (2.25 times the area) with
  xrzl at 128u met ota_gm, code_sweep at tt and ss_cold and inplace at every corner (0.092 deg at ff_hot,
  0.076 deg at tt), but cmfb_loop at ss_cold found no operating point (gmin and source stepping failed, then
  the transient fallback). Not met (8 nA).

The figures below come from the schematic at the present state of the cells.

| Bench, figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| ota_gm g16_us | 3.99 | 3.42 | 4.58 | 3.85 |
| ota_gm tune_low_pct | -46.8 | -47.5 | -46.3 | -49.3 |
| ota_gm tune_high_pct | +45.7 | +46.0 | +45.5 | +49.3 |
| ota_gm rout_mohm | 1303 | 1165 | 902 | 780 |
| ota_gm floor_error_na | 0.47 | 0.48 | 1.3 | 0.99 |
| cmfb_loop phase_margin_deg | 64.1 | 66.4 | 61.0 | 66.1 |
| startup settle_us | 26.5 | 26.8 | 25.8 | 11.3 |
| inplace integrator_phase_worst_deg | 0.067 | 0.062 | 0.092 | 0.045 |
| OTA differential DC error, sensitivity sum (nA) | 20.4 | | | 18.5 |

At fast, hot and 1.08 V (crossing ff_hot_low) ota_gm gives rout_mohm = 724 and floor_error_na = 1.55.
Every operating point behind this table converges without the transient fallback. The whole filter's AC
(code_sweep) gives 2929 Hz at code 16 and 3104 Hz at code 18 at tt, and 2311 Hz at code 16 at ss_cold,
where every code converges by gmin stepping. code_sweep at ff_hot and ss_hot converges at every code
as well (3724 Hz and 2645 Hz at code 16). calibrated at tt (schematic, present cells) chooses codes 17 and 18
and ends on code 18, +3.49% (-2.18% on codes 16 and 16 before the output-window change, on the other side of
the same half step), with 0.51 dB of ripple and 22.6 mV of strobe common mode.

## Comparator and logic

- **NAND latch on the StrongARM nodes.** The latch state loaded xp and xn unequally, so the comparator repeated its
  previous decision up to about 4 mV past the threshold. Fix: two inverters per side before the latch.
- **Outer plates switched between the threshold and node a.** The tail's common-mode kickback flows through the
  node a switches, whose on-resistances differ at vcm + 0.2 V and vcm - 0.2 V, so the trip point moved 4 mV at
  tt and 15 mV at ss_cold, the same way in both passes. Fix: the node a plates are never switched.
- **Gates sampled straight onto the threshold.** The gate capacitance attenuates the input but not the stored
  threshold (1.1% with 0.5 pF). Fix: a second equal capacitor on each gate takes the threshold during samp and is
  shorted to its twin afterwards, while the gates sit on a vdd/2 level (trip within 0.3 mV at tt, ss_cold and
  ff_hot for vcm 0.4 to 0.75 V).
- **Comparator bench without a node reset.** The 338 pF node kept about 24 mV of the previous trial. Fix: the
  bench shorts node a during samp, as calsw does.
- **vlnggen library name.** With only .sv sources vlnggen writes a hidden ".so". Fix: tools/build_cosim.sh links
  the wrapper in as cal_sar_cosim.v.

### Logic flow

The reset test and the flow take rtl/cal_sar.sv as it stands. The reset test found no fault, so the RTL is
unchanged.

**Reset test.** `make logic-reset` (bench logic_reset) compiles tests/logic/cal_sar_reset_tb.sv with
rtl/cal_sar.sv in Icarus Verilog (`iverilog -g2012`) and runs it in vvp. The testbench runs the 500 kHz bench
clock and models the comparator with its latch. cmp is unknown (x) from power-up until the first strobe, and
40 ns after each strobe it takes the decision for a fixed target code and holds it until the next strobe.
Every output bit (21 in all, from code, done, cal, pol, rst_int, samp, strobe, pass1 and pass2) is checked
from the assertion of rst_n on, at every change and at every falling clock edge. The run holds three resets.

| Reset | cmp | Then |
| --- | --- | --- |
| Power-up with every register unknown, rst_n asserted between clock edges | unknown | a whole calibration to done, target code 19 |
| After done | the last decision | 520 cycles, to the middle of the third trial's ramp |
| In the third trial's ramp | unknown again | a whole calibration to done, target code 6 |

The bench prints a line for each output bit that was ever unknown and `unknown_outputs`, the number of those
bits. It fails without a figure when the testbench stops short of its summary, and fails after the figure
when a calibration does not raise done within 4000 cycles. On rtl/cal_sar.sv it gives unknown_outputs = 0
with Icarus 13.0, and the same with Debian's iverilog 12.0. Each calibration raises done after 1864 cycles with
both passes at the target code. With the reset value of pass1 taken out, the bench lists pass1[0] to pass1[4]
from the assertion of rst_n and gives unknown_outputs = 5.

Note that Icarus takes an unknown if condition as false. An unknown cmp that reaches the registers only
through an if statement, as in DECIDE, therefore shows no x, and the test finds an early read of cmp only
where it reaches an output through an expression.

rst_n may be released at any point of the clock cycle. At the first edge after the release only count[0]
changes (SETTLE counts down from 63), so a register that leaves reset one cycle late costs at most one settle
cycle. The flow still times rst_n as an input on the bench clock, so recovery and removal are checked.

**Flow.** `make flow` (bench flow) runs flow/run.sh, which takes cal_sar through the stock ORFS flow in
$FLOW_HOME to the routed layout (`make finish` with flow/config.mk, in build/flow) and then runs the kit's
KLayout rule deck (run_drc.py) on 6_final.gds. Yosys reads the SystemVerilog through its built-in slang front
end. The flow takes about 2.5 minutes and the rule deck 1.5 minutes on two cores. The bench then times
6_final.odb with 6_final.spef in OpenROAD, one corner a session, with flow/constraints.sdc read afresh
(flow/sta.tcl). `python3 benches/flow.py --read` reads a finished build/flow without running the flow again.

| Setting | Value |
| --- | --- |
| Liberty corners, both repaired | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) |
| Clock | clk, 2000 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Derate | 0.95 early and 1.05 late, on cells and on nets |
| cmp | driven by sg13g2_buf_1, input delay 1 ns (min) to 1000 ns (max) |
| rst_n | driven by sg13g2_buf_4 like clk, input delay 0 (min) to 1000 ns (max) |
| Outputs | 13 fF load, output delay 0 (min) to 1000 ns (max) |
| Floorplan | die 150 um square, core from 20 to 130 um, placement density 0.5 |
| Clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 |
| Filler | sg13g2_fill_1 and sg13g2_fill_2 only |

cmp comes from the comparator's latch through the sg13g2_buf_1 in nano_scaler. It moves only after the strobe
edge and then holds through precharge until the next strobe, so its earliest change is taken as 1 ns after
the clock edge. The comparator bench gives a decision time of 12.9 ns at ff_hot and 16.5 ns at ss_cold for
2 mV of overdrive (schematic), and we give it half the period, so that slower decisions near the threshold
are covered too. Each output drives one sg13g2_buf_1 or sg13g2_buf_2 in nano_scaler (2.4 and 2.8 fF of input
at the fast corner), and we add about 10 fF of wire. The outputs must settle within half a cycle.

The bench prints drc_violations, the detailed router's violations plus the rule deck's, and the worst setup
and hold slack over both corners. It fails when the flow or the rule deck does not finish, when a report, the
SPEF or the rule deck's database is missing, or when check_setup reports anything. Figures are from the
routed layout (bench flow).

| Figure | slow | fast |
| --- | --- | --- |
| Setup slack (ns) | 998.172 | 999.109 |
| Hold slack (ns) | 0.368 | 0.127 |

The layout holds 249 cells (40 flip-flops), 3957 um2 of the core's 11583 um2. The detailed router and the
rule deck report no violation. The rule deck runs with --no_density, because the unfilled block breaks the
density rules M1.j to M5.j, TM1.c, TM2.c, AFil.g and GFil.g, which hold only once the chip is filled. No LVS
is run on the logic, because the flow's `make lvs` fails as installed.

- **Hold repair out of buffers.** The first run gave the clock 1 ns of uncertainty for setup and hold alike,
  which asked for 1 ns of hold margin at every register. Clock tree synthesis inserted 103 hold buffers and
  stopped with RSZ-0060 (maximum buffer count). Fix: 0.2 ns of uncertainty for setup and 0.05 ns for hold.

## Calibration

- **Ramp bent by the OTA outputs.** The first calibrated run at tt chose code 21 in both passes, and the band
  edge landed at +14.6%, while an AC search gives code 17 (3034 Hz). A static run of the calibration at
  code 16 put node a at 92.3, 178.0 and 332.3 mV after 84, 167 and 334 us, where a straight ramp with the
  OTA's large-signal G at 100 mV (3.92 uS) gives 95.5, 190 and 380 mV. Cause: the four OTA outputs on node a
  load it with about 0.29 uS, 28% of the reference current at the 400 mV threshold. Most of each OTA's
  conductance came from its NMOS sinks (139 of 157 nS a side): the sink sat at V_DS = 0.1 V under a small
  cascode, and sg13_lv NMOS reach a gm*ro of only 30 to 40 at 2 uA whatever their size. Fix: a regulated
  cascode on each sink and low-voltage cascodes on the PMOS mirrors (1.45 GOhm differential at tt). The
  static run then gives 95.3, 190.3 and 380.9 mV.
- **Wider PMOS output mirrors.** Mirrors of w=32u/40u, l=8u raised the M1 drain by 0.1 V and G16 by 7%,
  because the split between M1 and MM follows M1's drain voltage (MM drains to vdd). Fix: the old l=16u
  mirrors with a self-cascode bias that sets their V_SD to 0.25 V.
- **Band edge after calibration, attempt 1.** +14.6% at tt (code 21), from the bent ramp above.
- **Band edge after calibration, attempt 2.** With the cascoded outputs the ramp is straight and both passes give
  code 17, but the band edge is +6.49% at tt (3195 Hz), while an AC search puts code 15 at 3008 Hz. The AC
  response at code 16 shows 0.74 dB of ripple and its edge at 3096 Hz, 4% above a ladder of the same G and C.
  A ladder model with an excess phase of 0.6 deg at 3 kHz in every OTA (an inner pole near 300 kHz) gives the
  same ripple and edge. The calibration also trims the large-signal G at 100 mV, 1.7% below the small-signal G.
  Next: move the OTA's inner poles up (its l=16u mirrors) or cancel their phase, so that the ripple returns to
  0.5 dB.
- **Band edge after calibration, attempt 3 (met at tt).** Probes in the filter at tt and code 16 (0 V sources in
  series with the scalers and with Gaa's outputs) split the excess phase: the OTA's G lagged 0.325 deg at
  3 kHz from the pole at its output-mirror gates (xpdl's gm of 14.7 uS against 2.05 pF of its own gate and
  2.56 pF of xpol's, about 530 kHz), and the scalers on the real bias led 0.27 deg (scaler_c1) and 0.33 deg
  (scaler_c2), see the scaler's "Lead on the real bias". Both raise Q. A ladder model of ideal integrators
  (scratch Python) gives 2983 Hz and 0.50 dB at G16 = 3.977 uS; the 530 kHz OTA pole alone adds 2.0% and
  0.12 dB of ripple. Fix: a 153 kOhm rppd from each mirror diode's drain to its gate, so the zero it makes
  cancels the mirror pole (no DC current flows in it); the OTA alone on the bias cell then has -0.05 to
  +0.01 deg at 3 kHz over the four corners (scratch AC runs), against -0.29 to -0.38 deg before. With the
  scaler's bypass caps cut to 0.87 pF, AC at tt gives 2896 Hz at code 15, 2995 Hz (0.50 dB) at code 16 and
  3072 Hz at code 17. `signoff sim signoff/nano_scaler.toml calibrated --corner tt` chose code 17 in both
  passes: band edge +2.41%, 0.51 dB of ripple, 38.2 dB at 12 kHz (schematic). The calibration still trims
  the large-signal G at 100 mV, which puts it one code above the AC optimum; that residue is left for the
  corners, where it has to hold before it goes into the integration count.
- **Ladder model from the parts in place.** benches/inplace.py probes every OTA output and scaler input of the
  filter at code 16 and builds the ladder from what it measures: each OTA's G and phase against the node that
  feeds it, and each node's admittance (scaler, CMFB, wires, OTA ports and comparator together). At tt
  (`signoff sim signoff/nano_scaler.toml inplace --corner tt`, schematic, before the scaler's servo) the nodes are 0.4 to 0.6% below
  their design capacitance, the OTAs sit at 3.973 to 3.980 uS with -0.08 to +0.06 deg at 3 kHz, and the
  integrators' net excess phase is +0.048, -0.045 and +0.015 deg at nodes a, b and c. A ladder of these parts
  (|G| with a phase that grows with f, C with a loss that grows with f^2) gives 2990 Hz against 2996 Hz from the
  AC run (0.18%), and the integrator phase now moves the edge by -0.14%.
- **Band edge after calibration at the hot corners, open.** With the servoed scaler and the reworked OTA and
  bias (`signoff run` on commit 1650498, schematic) tt lands on code 17 (+0.98%), but ff_hot lands on code 8
  (-6.33%) where the AC search finds code 10 (+1.0%), and ss_hot on code 20 (-8.01%) where it finds code 23.
  Both passes agree, so the error is not a constant current on node a. Node a's common mode at the strobe is
  27, 46 and 86 mV off vcm at tt, ff_hot and ss_hot (0.6 mV before the scaler's rework), and the servoed
  scaler pushes 0.6 to 1.5 uA of common-mode current into its node (scaler_ac, dc_error_common_na), which the
  CMFB must take from the OTA sinks. The next step is to bring that current back to the CMFB's range and to
  check Gaa's large-signal G at the shifted common mode. At ss_cold the whole filter's operating point still
  fails.
- **Scaler servo in a limit cycle during calibration.** The first 450 us of the calibrated run at tt, rerun
  with scaler_c1's inner nodes saved (scratch deck from the sign-off run of 4237b72, schematic), show the
  level-shift servo of scaler_c1 in a limit cycle near 42 kHz from 75 us after the supply ramp: hr swings
  between 0.64 and 1.04 V, vsp between 0.73 and 0.95 V and nbal between 0.06 and 0.29 V, so both the servo
  and the supply balance loop take part. Node a's common mode swings by +-27 mV with it, and its
  differential ramp carries bursts of about 25 mV that grow with the swing (1.3 mV rms about the fitted
  ramp near 60 mV, 12 to 26 mV rms near 300 mV). This is the size of the strobe common-mode errors (25 mV
  at tt) and enough to move a trial's decision. From the operating point the same filter sits still (hr
  at 0.958 V for 300 us, in normal mode and in calibration mode), so the operating point is stable for
  small signals and the limit cycle is reached only from the power-up. It outlasts the calibration: in the
  sign-off run's waveform node a's common mode still swings from -28 to +26 mV about vcm a millisecond
  after done, while its differential voltage is quiet. No bench showed it, since each starts from the
  operating point. The scaler's power-up check is open (signoff/pending, scaler-power-up).
- **Length of the calibrated run.** The first run took 22 minutes at tt (145,000 time points for 4.7 ms, about
  30 for each clock edge). KLU halves the time of a run. reltol 1e-3 cut it by a third more, but then the run
  stopped with 'timestep too small' at the second strobe, so it was taken out. In the sign-off run with the
  four corners side by side the calibrated run takes about 30 minutes, over the 20 minutes of the plan. A plain
  run with `.option rshunt=1e12` took 21 minutes and gave the same codes; it is not used yet.
- **Length of the calibrated run, clock node.** Half of the run's time points sat within 0.1 us of a clock
  edge, with steps restarting from 0.01 ps after each edge: the 20 fF hung on the clock net behind its 1 kOhm
  source made a 20 ps time constant that the step had to resolve. The net drives only the logic's bridge,
  which has no input capacitance, so the capacitor went (and the same on rst_n). A 300 us piece of the run
  took 81 s against 155 s; the whole calibrated bench at tt then took 18.3 minutes alone (76,000 time points,
  about 14 ms each, 90% of it in device evaluation). A sine clock squared by two kit inverters took 4.5 times
  longer, and 0.2 pF on the clock net 1.4 times longer, so neither is used.
- **Length of the calibrated run, trtol.** ngspice cuts trtol from 7 to 1 for the whole circuit when it holds
  XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in the log), so the calibrated run alone had
  a truncation-error tolerance seven times tighter than every other transient of the project. The deck now
  sets `xtrtol=7`. At tt (schematic, `signoff sim ... calibrated --corner tt` beside other runs) the run
  took 74,250 time points and 22.1 minutes against 87,794 points and 28 minutes in the sign-off run of
  4237b72, and gave the same code (16) and band edge (-2.18%). The passes chose 14 and 17 where they had
  chosen 16 and 16, which fits node a's disturbance by the servo's limit cycle above rather than the step
  control. Edges of 200 ns on the bench clock instead of 10 ns cut a 450 us piece of the run by 13% and
  were not taken. With the revised scaler and OTA the sign-off run at ss_cold then stopped with 'timestep
  too small' at the strobe edge of the second pass's fourth trial (3.395 ms), so the deck is back on the
  trtol that ngspice chooses for XSPICE devices.
- **Supply ramp from 0 V.** With the regulated-cascode OTAs a 10 us ramp stops with 'timestep too small' near
  0.19 V of supply, with and without KLU, uic or a decoupling capacitor. A 50 us ramp with uic runs at tt, but
  still stops at ss_cold (at 0.37 V). The whole-filter benches use the 50 us ramp and release rst_n at its end.

## Measurement

- **Band edge read low.** A straight line in dB against log frequency between sweep points 40 a decade apart
  read an exact third-order 0.5 dB Chebyshev up to 0.44% low, because the gain bends sharply at the edge.
  Fix: every AC figure of the whole filter now comes from two sweeps, the coarse one and 61 points between the
  two coarse points that bracket the crossing, and tools/response.py reads the edge on the fine one. Without a
  fine sweep it fits a cubic through the four coarse points around the crossing (under 0.01% on the exact
  response). The calibrated bench at tt now reads +2.86% for code 17, where the straight line read +2.41%
  (`make run`, schematic).
- **THD at a code that does not filter.** The THD bench took whatever edge its AC search ended on. It now prints
  the band edge and the 12 kHz attenuation at its code and fails when the edge is outside +-5% of 3 kHz. At tt
  (thd, schematic): code 16, 2997.5 Hz (-0.08%), 38.95 dB at 12 kHz, THD 0.240%. At ff_hot the search ends on
  code 23 at 2766 Hz (-7.8%, 12.8 dB at 12 kHz) with a THD of 0.034%, which the bench now fails; code 24 jumps
  to 7305 Hz. At ss_hot it ends on code 31 at 2010 Hz (1.7 dB at 12 kHz), and the sine run there stops with
  'timestep too small'.
- **Ceq counted the damping capacitor.** ceq_error_pct compared Ceq, which holds the 12 pF of Cd, with 8*Cb
  alone, and read +2.4% at tt. It now subtracts what Cd in series with its 10 kOhm adds at 3 kHz, and
  ceq_design_error_pct compares the whole Ceq with the ladder's 338.7 pF. scaler_ac at tt (schematic): Ceq
  334.64 pF, multiplier 322.64 pF, -1.25% against 8 x 40.84 pF and -1.20% against 338.7 pF.
- **No progress from ngspice.** signoff's start-up file sets norefvalue, and `unset norefvalue` in a deck does
  not bring ngspice's progress line back. The calibration transient therefore pauses at every twentieth of its
  length (`stop when time gt ...`, `resume`) and echoes the simulated time, and ngspice runs under `stdbuf -oL`
  so that the lines reach the log while it runs. A pause falls between time points, so the run is unchanged:
  `make run` at tt took 18.2 minutes and chose code 17 in both passes, as before.
- **Mismatch samples on a fallback operating point.** At ss_hot the operating point at rest of every sample
  tried needed ngspice's transient fallback, or failed outright. Fix: the sample's one deck first runs a 2 ms
  power-up transient (50 us supply ramp, static logic at code 16), and the output offset is read there when
  the operating point did not converge, provided the offset moved less than 0.1 mV in the last 0.5 ms. At tt
  the settled value agrees with the operating point to 1 uV. Each analysis is judged by its own part of the
  log, so a failed operating point voids only the figures that stand on it.
- **Output offset over 20 samples.** `signoff sim signoff/nano_scaler.toml mismatch --corner ss_hot -j 2`
  (schematic): no operating point converged in any sample, 19 samples gave a settled power-up offset, and
  sample 5 lost both (its transient stopped at 6 us on the supply ramp). Sigma 24.7 mV over the 19, mean
  -10.7 mV, worst -67.7 mV, against the specification's 10 mV. At tt all 20 samples gave an offset (16 from
  the operating point): sigma 17.6 mV, mean -3.4 mV. A sample takes about 40 s at tt and 60 s at ss_hot.
  Not fixed yet (see the sensitivity entry below).
- **Band edge not monotonic in code under mismatch.** At tt the nominal filter rises from 2998 Hz at code 16
  to 3785 Hz at code 24 (thd's AC search), but in every one of the 14 mismatch samples with all five codes the
  edge falls again above code 16 or 24, for example 1311 Hz at code 24 in sample 7 and 1903 to 2108 Hz at
  code 31 in samples 1 and 2 (5.5 dB at 12 kHz). The other six samples lost at least one AC run to a
  failed operating point. Not fixed yet. The bench now interpolates the code for 3 kHz only where the edge
  still rises.
- **Comparator offset in place, attempt 1.** Node a ramped as in a trial at code 24 from the operating point
  at rest, with the comparator strobed every 0.5 us around the crossing, stopped with 'timestep too small' at
  the edge where samp and rst_int fall together. **Attempt 2.** With samp falling 1 us before rst_int the run
  passes that edge, but the 20 us of reset and its release took 170 s of CPU against 12 s for the first 9 us
  at rest, so a sample would take over 5 minutes against its 2. **Attempt 3.** A power-up from 0 V with cal,
  rst_int and samp high as the calibration starts them, released together at 200 us, and strobes every 1 us
  from 425 us (scratch run of tt sample 1): the decision changed at the 31st strobe, at +1.94 mV, but the run
  stopped with 'timestep too small' at a strobe edge at 456 us after 3.1 minutes. The comparator's offset is
  not in the mismatch bench yet.
- **THD at ss_cold.** The sine run started with a 50 us supply ramp from 0 V under uic and stopped with
  'timestep too small' during the ramp at ss_cold. The power-up is the calibrated bench's to show, so the
  sine run now starts from the operating point at its code and fails if that point fell back on the
  transient one. thd at ss_cold (schematic, `signoff sim signoff/nano_scaler.toml thd --corner ss_cold`):
  code 25, band edge 2978 Hz, 39.2 dB at 12 kHz, THD 0.649%, with the output quiet before the sine and
  47.68 mV peak over the last 3 ms.
- **AC on a fallback operating point.** The whole filter's AC runs (calibrated, code_sweep, thd's trim search,
  inplace) read no sign of ngspice's transient fallback, so an AC figure could stand on a state. Each of them
  now fails when its operating point fell back.
- **Comparator offset alone.** In place, every attempt above was too slow or stopped, so the mismatch
  bench now takes each sample's comparator alone, with the same controls, threshold source and node a
  network as benches/comparator.sp, through one calibration trial a run (20 us of samp, 100 us at the
  threshold plus an overdrive, a 2 us strobe). Eight runs bisect the overdrive over +-32 mV to 0.25 mV.
  Steps of 20 ns made each run take 6 s. Steps of up to 0.2 us give the same decisions in 1.5 to 1.9 s.
  The first two samples at ss_hot gave 4.1 and 6.9 mV.
- **Crossings.** `make crossings` (doc/crossings.md, schematic) found these misses outside the sign-off's
  corners, none fixed yet: gm_tune_high at -65.1% (fast, hot, 1.08 V, bcs) and -1.4% (fast, hot, 1.08 V,
  wcs), gm_tune_low at -38.8% (the latter); the bias generator dead after the 10 ms ramp with slow transistors
  at -40 C, with either passives; the follower loop's margin at 36.2 deg (ss_cold) and 40.4 deg (slow, cold,
  bcs); and scaler_ac without a band at all four crossings (phase at 3 kHz of -108.5, -86.6, -74.2 and
  -86.6 deg). The CMFB loop (73.6 to 76.2 deg), the comparator and scaler_step hold at every crossing.
- **DC error budget.** `make sensitivity` (doc/sensitivity.md, schematic) gives 62.2 nA of differential DC error
  current per OTA at tt (output sinks 25.8 nA each, MN 22.7, M1 19.9, tails 15.1, MM 11.0) and 53.7 nA at
  ss_hot, against a budget of 8 nA. scaler_c1 gives 175 nA at tt (the mirror 2 input diodes 58.2 nA each, M2 50.2,
  M4 46.3, the mirror 3 input 42.6) and 189 nA at ss_hot, where the shift sinks lead with 87.9 nA each,
  against a budget of 35 nA. Not fixed yet.

## Layout

scaler_c1 is drawn by `make layout`, which runs layout/scaler_c1.tcl in Magic and writes
build/layout/scaler_c1.gds. The script reads every size from cells/scaler_c1.spice at run time, so a change of
w, l, ng or a capacitor's side needs no edit of the layout. The row lists at the top of the script give, for
each row, its band, its side of the band's channel, its alignment, the longest resistor segment in it and the
devices in order. A device missing from the lists goes to the end of the narrower resistor column if it is an
rppd, and otherwise to the narrowest row between the columns that is already as tall as the device. One that
has left the netlist is skipped, and the run stops if the units drawn of a device do not add up to its ng. As
a trial, two MOS, a 120 um rppd and a 10 um cap_cmim added to a copy of the netlist were placed this way, and
the cell stayed DRC and LVS clean at 222,672 um2. Every device is drawn by the kit's generator (sg13g2::*_draw) in a
cell of its own, and the top cell only places them and wires them.

### Floorplan

The cell is a stack of bands. A band is a row above its own Metal4 channel and a row below it, and every net
of the band has a track in that channel (nets whose spans do not overlap share a track, left edge first).
Devices above a channel reach their tracks by straight Metal3 taps and devices below it by Metal5 taps, so a
tap never meets a tap of the other side. A net that reaches more than one band gets a riser, a vertical
Metal5 line in one of the two strips beside the resistor columns (on the side where most of its taps lie),
with a Via4 to its track in each band. Inside a device we keep to Metal1 and Metal2. Drains are strapped below
the device, sources above it, and the gate leaves through the open top of the guard ring.

Band 1 runs the whole width. The long resistors hang from its channel in two columns at the cell's edges,
and the other bands are centred between the riser strips.

| Band | Above the channel | Below the channel |
| --- | --- | --- |
| 1 | Cb units 1 to 6 | resistor columns (half a's on the left, half b's on the right, the shared ones split between them), M2:M4 of half a between them |
| 2 | both front ends (the shift bypass cap, the shift sink, M1, MC, MY and MT of each half) either side of the reset gate | M2:M4 of half b |
| 3 | M3, mirror 1 and mirror 2 of both halves | mirror 3 of both halves, the output cascodes between them |
| 4 | xnoa, xm1r1 and part of the replica | xnob, xm1r2 and the rest of the replica |
| 5 | small shared capacitors, xpc, xnc and xnm | xsf, xpst and the servo's current devices |
| 6 | balance loop, NMOS cascode-gate and sink-reference devices | mirror-1 bypass capacitors and xnm3 |
| 7 | Cd units, xcbal and xcs | none |

The arrangement gives both halves the same channels for their follower nodes. M2:M4 of half a hangs from
channel 1, where the shift resistors end, and M2:M4 of half b sits below channel 2, where its front end is,
so gatea, gateb, drna, drnb, srca and srcb each use channels 1 and 2 with risers of about the same length.
The current chain of a half (M3 and mirrors 1, 2 and 3) shares channel 3, so in1, in2, cas2, in3, mid3 and
out3 never leave it. Capacitors in the right half of a centred row take mirrored tabs, so the Cb units of
half b are the mirror image of those of half a.

The follower nodes of both halves (drn, gate, casc and rep), inp, inn, srca and srcb keep a free track on
either side of theirs, and a free riser place on either side in the strips. At a track pitch of 0.8 um the
coupling to neighbouring tracks was a large part of these nodes' wiring, and it shows in the integrators'
phase at 3 kHz (see below).

Every MOS has its own guard ring (P+ for NMOS, an N+ ring in its own NWell for PMOS) tied to its body net, so
every NMOS has a substrate tie within a micron and the PMOS wells on hr (xpst, xpc) stay apart from those on
vdd. Mirrors 1, 2 and 3 (and mirror 3's cascodes) are rows of unit devices with the diode in the middle and a
dummy at each end. M2 and M4 of each half are 16 units of 0.5/5 um in one row of 17 places, M2 at places 0,
2, 5, 9, 11, 14 and 15, M4 at 1, 3, 4, 6, 7, 10, 12, 13 and 16, and a dummy in place 8 and at both ends.
With 7 and 9 units no mirror-symmetric order exists, so we chose this one because both centroids fall
exactly on place 8. Dummies have gate, source and drain on the body net, so LVS drops them.

### Resistors

Each rppd is an even number of equal straight segments in series, joined on Metal1 at alternate ends, so both
of its ends face the channel. LVS merges the segments back into the schematic's resistor. Every resistor is
in the columns, with segments of at most 410 um at a 1.0 um pitch:

| Resistor | Length | Segments |
| --- | --- | --- |
| shift resistors (xrsa*, xrsb*, xrsr*) | 2250 um | 6 of 375 um |
| xrvs, xrsk | 4000 um | 10 of 400 um |
| xrcn | 700 um | 2 of 350 um |
| mirror-1 degeneration (xr1*) | 500 um | 2 of 250 um |
| mirror-2 degeneration (xr2*) | 250 um | 2 of 125 um |
| xrs2, xrda, xrdb | 40, 9.8 um | 2 each |

The extracted netlist holds 364 devices (128 of them rppd segments) and 241 internal nodes. The same cell
drawn as one long channel with segments of at most 100 um gave 690 devices (454 rppd) and 893 internal
nodes. layout/add_extblock.py draws one EXTBlock (111/0) in the top cell over every resistor body and head,
0.18 um wider, and fills the gaps between neighbouring segments, which are under EXTB.b's 0.31 um.

### Checks

| Check | Result | Command |
| --- | --- | --- |
| DRC, kit KLayout deck | 0 violations | `signoff run signoff/scaler_c1.toml --only drc` |
| LVS, Magic and netgen | match | `signoff extract signoff/scaler_c1.toml scaler_c1` |
| LU.b, own script | 0 violations | `make layout-check` |
| M1.e, M1.f, Mn.e, Mn.f, TM2.bR, own script | 0 violations | `make layout-check` |
| LVS fault (dummy sources left on their device's net) | caught | `signoff run signoff/scaler_c1.toml --only faults` |
| Area | 219,037 um2 (427.4 x 512.4 um), at most 225,500 | `signoff run signoff/scaler_c1.toml` |

The kit-rule scripts are tools/kit_rules/lu_b.py and tools/kit_rules/wide_metal.py. Their values are those of
the kit deck (sg13g2_tech_default.json). Note that our LU.b is stricter than the deck's, which passes an N+
area as soon as any part of it is near a tie, while ours measures every part of it.

doc/scaler_c1_layout.png is drawn from the built GDS by `make layout-plot`.

### Extracted wiring

Magic's extraction (parasitics "c") finds 9.47 pF of wiring capacitance, most of it on vss. The table gives
each net's total, coupling to other nets included, for the nets that must match between the halves.

| Half a | fF | Half b | fF |
| --- | --- | --- | --- |
| inp | 107.6 | inn | 102.1 |
| srca | 244.5 | srcb | 265.9 |
| drna | 48.3 | drnb | 46.4 |
| gatea | 136.6 | gateb | 123.2 |
| casca | 11.4 | cascb | 9.1 |
| repa | 48.1 | repb | 52.7 |
| in1a | 28.2 | in1b | 28.4 |
| in2a | 28.8 | in2b | 30.3 |
| cas2a | 14.5 | cas2b | 13.0 |
| in3a | 36.4 | in3b | 33.6 |
| mid3a | 16.6 | mid3b | 14.8 |
| out3a | 25.5 | out3b | 23.2 |
| sinkoa | 80.4 | sinkob | 89.0 |
| deg1a | 73.0 | deg1b | 71.1 |
| deg2a | 76.5 | deg2b | 75.1 |
| dampa | 105.5 | dampb | 176.4 |

dampb carries the bottom plates of both Cd units, which is most of its 71 fF over dampa. Turning one unit
round in the schematic (xcda2 from dampb to dampa) would balance the two, as it did for srca and srcb. Of
gatea's 137 fF, 90 fF is to vss, and about 14 fF of that is the bottom plate of the shift bypass cap xcsa (1,384 um2 of Metal5).

### The drawn cell in the whole filter

The models configuration still simulates scaler_c1's schematic. To simulate the drawn cell, scaler_c1 gets
its layout key in a copy of signoff/nano_scaler.toml:

```toml
[[cell]]
name = "scaler_c1"
layout = "build/layout/scaler_c1.gds"
parasitics = "c"
```

scaler_ac biases the scaler through the bias cell's schematic. Every operating point below converged without the
transient fallback, on the extracted cell as on the schematic. Times are those of `signoff sim` for one corner
on one ngspice thread.

| Run | Cell | band_low_hz | band_high_hz | ceq_error_pct | Time |
| --- | --- | --- | --- | --- | --- |
| scaler_ac, tt | schematic | 34.1 | 34,954 | +2.89 | 5 s |
| scaler_ac, tt | extracted | 34.0 | 26,264 | +3.23 | 32 s |
| scaler_ac, ss_cold | schematic | no figure | no figure | no figure | 5 s |
| scaler_ac, ss_cold | extracted | no figure | no figure | no figure | 43 s |

At ss_cold the runs with 210 mV of offset leave the 1-degree band at 3 kHz on both (-94.71 deg on the
schematic, -94.55 deg extracted), so ceq.py gives no figure. The drawing as one long channel had not finished
scaler_ac at tt after 20 minutes. scaler_op on the extracted cell gives a saturation margin of 62.2 mV at tt
and 52.4 mV at ff_hot.

The inplace bench (every other cell on its schematic) gives the integrators' phase at 3 kHz. Node b is
scaler_c2, which stays on its schematic, so its rows do not change.

| Corner | Cell | Integrator a, b, c (deg) | Node a: C (pF), error, phase | Node c: C (pF), error, phase | Time |
| --- | --- | --- | --- | --- | --- |
| tt | schematic | 0.067, -0.042, 0.004 | 350.94, +3.61%, -0.019 deg | 350.91, +3.60%, -0.019 deg | 9 s |
| tt | extracted | 0.118, -0.042, 0.055 | 352.03, +3.94%, -0.071 deg | 352.00, +3.93%, -0.070 deg | 15 s |
| ss_cold | schematic | 0.105, -0.021, 0.046 | 381.26, +12.57%, -0.075 deg | 381.19, +12.54%, -0.074 deg | 10 s |
| ss_cold | extracted | 0.170, -0.020, 0.112 | 382.39, +12.90%, -0.140 deg | 382.32, +12.88%, -0.140 deg | 18 s |
| ff_hot | schematic | 0.105, -0.012, 0.037 | 318.24, -6.04%, -0.044 deg | 318.26, -6.04%, -0.040 deg | 11 s |
| ff_hot | extracted | 0.145, -0.011, 0.077 | 319.31, -5.72%, -0.084 deg | 319.34, -5.72%, -0.080 deg | 18 s |
| ss_hot | schematic | 0.060, -0.008, -0.011 | 376.89, +11.28%, +0.010 deg | 376.81, +11.25%, +0.011 deg | 7 s |
| ss_hot | extracted | 0.117, -0.008, 0.047 | 377.98, +11.60%, -0.047 deg | 377.90, +11.58%, -0.047 deg | 17 s |

Node b reads 241.45 pF, +3.76%, +0.014 deg at tt on both. The ladder model holds within 0.10% (tt), 0.23%
(ss_cold), 0.31% (ff_hot) and 0.29% (ss_hot) on the extracted cell.

The wiring still costs 0.04 to 0.07 deg of integrator phase against the 0.1 deg limit. To see where, we
cleared the wiring capacitance of groups of nets from the extracted netlist and ran inplace at tt again:

| Nets cleared | Integrator a at tt (deg) |
| --- | --- |
| none | 0.118 |
| drn, gate, casc and rep of both halves | 0.072 |
| gatea, gateb | 0.089 |
| drna, drnb | 0.106 |
| repa, repb, casca, cascb | 0.108 |
| in1, in2, cas2, in3, mid3, out3 of both halves | 0.097 |
| inp, inn, srca, srcb, dampa, dampb, sinkoa, sinkob | 0.110 |
| hr, gr, s2, vsp, vsh, vsx, nbal, vcn, cn, vc3, ncm, ngk, skm | 0.111 |

The follower nodes carry most of it, gatea and gateb first. Their wiring joins the gates of 16 M2:M4 units,
xcsa's bottom plate and the end of the shift resistor across two channels.

**The final cell.** The figures above were taken on the revised cell before its servo was made stable. With
the stable servo (xpst and xnm at an eighth of the current, xnm and its return as 0.5/384 um devices, and
21.6 pF on vsx in four 60 um units under the kit's 5,625 um2 limit per MIM device) and the merged OTA, the
drawing passes DRC and LVS but measures 386,262 um2. The two 384 um devices widen their rows to about 570 um,
which pushes the resistor columns apart, and the four units add 14,400 um2. A stack of eight 48 um devices
in their place fits the rows, but scaler_op then judges each device of the stack on its own and reads -159 mV
at tt, so the single devices stay. A divided vbn (a 0.5/6 um diode fed from a vbn copy) would give the same
4.4 nA from 48 um devices and is not tried yet.

On the extracted final cell at tt (signoff sim with the layout key, bias on its schematic), scaler_ac gives
31.0 Hz to 23.9 kHz and Ceq +3.22%, inplace gives 0.142 deg of integrator phase at node a (the scaler lags
0.090 deg at 3 kHz), and scaler_powerup reads 232 mV: 250 us after the supply ramp hr of both drawn scalers
sits at 0.76 and 0.75 V and is still rising, where the schematic's scaler_c2 has reached its 0.98 V. During
the ramp hr overshoots to 1.16 V, xpst lifts vsx to 0.65 V, and xnm's 4.4 nA then walks vsx back at about
0.2 V/ms. The calibration's first trial starts 128 us after the ramp, so on the drawn cell it would run with
the servo off its operating point. The models configuration therefore still simulates scaler_c1's schematic.

### Failures met while drawing

- **Vias lost.** Magic turns a via back into plain metal where metal is painted over it later, so taps that
  crossed a pad or a track came out open. Fix: the script queues every via and paints them after all metal.
- **Cuts missing at some taps.** A via area centred off the 5 nm grid was rounded to 0.195 um, which is too
  small for a cut, and Magic wrote none. Fix: the centre is put on the grid before the area is drawn.
- **Stale cells.** A second run loaded the first run's .mag cells and placed new copies over old ones. Fix: the
  script empties build/layout before it draws.
- **pSD.i and pSD.j.** With the gate contact at the top only, the generator moves the diffusion down but not
  the guard ring, which left the implant 0.22 um from the gate. Fix: gate contacts at both ends.
- **rppd not extracted.** Magic writes rppd without EXTBlock (111/0), so LVS saw no resistor. Fix:
  layout/add_extblock.py adds it over the resistor bodies and heads, 0.18 um wider.
- **M2.d and M4.b.** The generator's Metal2 on a resistor head is 0.133 um2 (0.144 needed), and 0.4 um pads on
  0.3 um tracks left notches of 0.17 um. Fix: 0.4 um Metal2 on every head, and tracks as wide as their pads.
- **Inputs unbalanced in the one-channel drawing.** With every rppd at the left end of the lower row, inn's
  track ran the whole cell (inn 434 fF, inp 229 fF) and scaler_ac at tt gave an upper band edge of 23.5 kHz.
  Fix at the time: half b mirrored about the reset gate.
- **Bent resistors.** sg13g2::rppd_draw with snake geometry stops with "Empty stack", because the snake
  routine pops one box more than it pushes. With spare boxes pushed first it draws, but Magic extracts the
  bent resistor as one device with both terminals on one node (four fingers of 100 um came out as l=804.68u,
  w=9.47), and with three fingers as no device at all. Fix: straight segments, up to 400 um long, in two
  columns.
- **One channel too long for the revised cell.** The one-channel drawing took the revised netlist with DRC and
  LVS clean, but measured 392,014 um2 (rows of 1,867 and 1,984 um), extracted to 690 devices, and its
  scaler_ac at tt had not finished after 20 minutes. Fix: the band floorplan.
- **No operating point at ss_cold.** The first band floorplan failed inplace at ss_cold: gmin stepping,
  source stepping and the transient operating point all failed, with singular-matrix warnings at the noise
  nodes of xskc, xmsb and xrp in xscc. Its resistors were split exactly as in the present drawing, which
  converges, and variants with the long resistors in segments of 333, 250 and 190 um converged too. At DC
  these netlists differ only in the order of their devices and in the junction areas Magic assigns, so we
  did not find the cause. inplace at ss_cold has to be run again after every change of the floorplan.
- **Phase lost in the wiring.** The first band floorplan gave an upper band edge of 16.9 kHz in scaler_ac at
  tt, because M3 and mirror 1 sat in different bands (in1a 112 fF against 33 fF in the one-channel drawing).
  With each half's chain in one band it gave 22.4 kHz, but still 0.148 deg of integrator phase at tt, with
  gatea at 161 fF (40 fF of it to s2 on the next track). Doubling the track pitch brought that to 0.127 deg
  at 287,345 um2. Fix: the free tracks beside the follower and input nodes only, which gives 0.118 deg and
  26.3 kHz.
- **EXTB.b.** At a 1.0 um segment pitch, the EXTBlock drawn in each resistor cell left 126 gaps under
  0.31 um between neighbouring segments. Fix: one EXTBlock in the top cell, with the gaps filled.
- **srca against srcb.** Every Cb unit had its top tab right of its centre, so srcb's track in channel 1 ran
  from the left end of the row to the right end (386 against 319 um). Fix: mirrored tabs in the right half of
  a centred row.
- **inp against inn.** xm1r1 and xm1r2 sat side by side left of the middle, so inp's track in band 4 ran
  213 um and inn's 42 um (119 against 101 fF). Fix: xm1r1 left of xnoa and xm1r2 right of xnob.
- **Half b's risers longer.** With M2:M4 and the front end of half b two bands below those of half a, drnb,
  gateb and srcb had risers about 100 um longer than half a's (drnb 57 fF against drna 42 fF). Fix: M2:M4 of
  half a hangs from channel 1 and both front ends share channel 2.

### The drawn cell in the filter, power-up and phase

The final cell drawn as above powered up too late in the filter and lagged at node a. Two changes of
scaler_c1 fix both on the extracted cell (signoff sim with the layout key, bias on its schematic). They are
kept out of cells/scaler_c1.spice (git history, the merged branch "drawn", commits 761d7be and 571bfc3):
with them the schematic's scaler_powerup at ss_cold stops with 'timestep too small' during the ramp, the
schematic misses integrator_phase at ss_hot (below), and fvf_loop gives no figure on the extracted cell. The
models configuration therefore stays on the schematic, with the servo above and a 44.5 um bypass sized on the
schematic.

| Device | Before | Now | Why |
| --- | --- | --- | --- |
| xrvs | 0.5/4000 um (2 MOhm) | 0.5/1000 um (500 kOhm) | vsh's pole four times higher at the same gain |
| xpref | 0.5/32 um | 2/32 um | vsh keeps its voltage on the smaller xrvs |
| xrst (new) | | 0.5/1000 um (500 kOhm) in xpst's source | limits xpst to about 0.13 uA at power-up |
| xz1aa, xz1ab, xz1ba, xz1bb | 43 um (2.8 pF) | 47.5 um (3.4 pF) | lead for the drawn wiring's lag at 3 kHz |

With them the drawing stays DRC and LVS clean and measures 398,690 um2, most of the growth in the row of the
bypass units.

scaler_c2 is not drawn, so tools/make_scaler_c2.py sizes its bypass from scaler_c1's former 43 um side and
its units stay at 41.415 um. It takes the servo change with the rest of the netlist.

**Power-up.** In one scaler_powerup run at tt on the old drawn cell, the drawn scalers and the schematic's
scaler_c2 went through the same cycle. During the ramp hr sits near 1.16 V while gr is held at the rail by
the shift sinks, and xpst lifts vsx (xsca 0.655 V, scaler_c2 0.621 V, against 0.510 V at the operating
point). Once vsh has fallen, hr collapses to about 0.55 V, and xnm walks vsx back at about 0.26 V/ms. hr
returns only when vsx is within about 25 mV of its operating point. The cap node behind xrz (vsxc) peaked
at 0.586 V in xsca and 0.545 V in scaler_c2, so the extra 40 mV cost about 150 us, and scaler_c2 itself was
within 5 mV only 150 us after the ramp. The drawn cell's extra delay comes from the wiring of vsh (329 fF,
106 fF of it to vbp, against about 1 pF of shift-sink gates), hr (271 fF) and gr (380 fF). With the wiring
of vsh alone cleared from the extracted netlist, the bench read 1.40 mV at tt, and with that of hr and gr
cleared 0.05 mV. The margin was small on the schematic as well, so we cut the servo's delay and the
overshoot instead of the wiring.

Each row below changes the extracted netlist at tt (scaler_powerup, old cell otherwise). The time is when
xsca's hr comes within 5 mV of its final value, after the end of the ramp.

| Change | powerup_error_mv | hr settled (us) |
| --- | --- | --- |
| none | 232.39 | more than 250 |
| xrvs and xpref at half and twice | 0.27 | 223 |
| xrvs and xpref at a quarter and four times | 0.006 | 190 |
| the same with 500 kOhm in xpst's source | 0.0004 | 157 |
| the same with 1 MOhm in xpst's source | 0.005 | 185 (hr's target up 6 mV) |

With 500 kOhm in its source xpst lifts vsx at about 6 mV/us, so vsxc peaks 19 mV above its operating
point. The resistor drops 2 mV at xpst's 4.4 nA, and hr's target moves up by 2.3 mV at tt.

The servo stays as stable as it was. With the scaler alone on the bias cell (schematic), a 50 nA kick of
2 us into vsx takes hr 56 mV down at tt and 27 mV down at ss_hot. hr's ring then halves about every 50 us
at tt (6.9, 3.3 and 1.7 mV peak to peak over the three 50 us windows from 50 us after the kick, against
8.1, 4.3 and 2.2 mV with the old servo) and dies out faster at ss_hot (0.4 mV in the last window). At
ff_hot, with the old servo as with the new one, hr keeps ringing by 7 to 8 mV with a 20 us period after
the kick while vsx stays still, so that ring is not the servo's and is still open. At ss_cold the kick
tips both servos into the power-up cycle above (hr falls to 0.37 V and is still recovering 150 us later).

The schematic's rows with the final cell (scaler_op and scaler_powerup were run before the bypass change,
which does not move the operating point):

| Bench (schematic) | tt | ss_cold | ff_hot | ss_hot |
| --- | --- | --- | --- | --- |
| scaler_op worst margin, codes 0, 16, 31 (mV) | 53.8 (xp3a) | 50.9 | 52.6 | 67.5 |
| fvf_loop margin (deg) | 50.8 | 49.1 | 52.8 | 48.0 |
| fvf_loop gain at 3 kHz (dB) | 30.42 | 29.51 | 30.98 | 32.58 |
| scaler_step ring_ratio, collapsed | 6.1e-6, 0 | 6.0e-6, 0 | 4.0e-5, 0 | 2.1e-5, 0 |
| scaler_powerup (mV) | 0.0005 | no figure (the ramp stops at 27 us, timestep too small) | 0.0028 | 0.0012 |

fvf_loop_gain at ss_cold was missed before as well (29.72 dB), and falls by 0.2 dB.

**Integrator phase.** The drawn cell's wiring lags node a by about 0.07 deg at 3 kHz (inplace, tt, node a
at -0.092 deg, integrator a 0.144 deg). The mirror-1 bypass sets a zero that offsets the follower's lag,
and a larger bypass gives lead in proportion to its area (about 0.5 deg per doubling of the area at tt).
46 um gave 0.073 deg at tt. 47.5 um gives the figures below on the extracted cell. Node b (scaler_c2 on its
schematic) reads +0.0137 deg at tt before and after the change.

| Bench (extracted cell) | tt | ss_cold | ff_hot | ss_hot |
| --- | --- | --- | --- | --- |
| inplace integrator a, b, c (deg) | 0.036, -0.041, -0.028 | 0.086, -0.012, 0.037 | 0.070, -0.015, 0.000 | -0.004, -0.029, -0.066 |
| inplace node a phase (deg), ladder model error | +0.016, 0.095% | -0.051, 0.232% | -0.012, 0.316% | +0.058, 0.264% |
| scaler_powerup (mV) | 0.0005 | 0.196 | 0.0036 | 0.0059 |
| scaler_ac band (Hz), Ceq error | 29.4 to 35.5k, +3.22% | 46 to 20.8k, +12.3% (rest) | 187 to 51.1k, -6.69% | 136 to 35.9k, +11.1% (rest) |
| scaler_op worst margin, codes 0, 16, 31 (mV) | 53.8 (xp3b) | 51.0 (xnob) | 52.6 (xnoca) | 67.5 (xp3ao) |
| code_sweep band edge, code 0 to 31 (Hz), reversals | 1524 to 4180, 0 | 1190 to 3297, 0 | 1942 to 5286, 0 | 1303 to 3858, 0 |
| code_sweep band edge at code 16 (Hz) | 2869 | 2263 | 3629 | 2582 |

Every operating point above converged without the transient fallback. At ss_cold and ss_hot tools/ceq.py
stops on scaler_ac's offset runs (-95.1 and -87.2 deg near 3 kHz), as on the schematic, so the rest band
is read from the rest run alone. fvf_loop gives no figure on the extracted cell, because its loop copy
moves the gates of xm2a and xm4a by name and the extracted netlist names its devices by number, so the
break never happens and the copy's gate node floats.

With the drawn cell as it stands (the servo above and the 44.5 um bypass, without the two changes) in the
filter, the calibration at ss_cold ends outside the +-5% band-edge limit, and the common mode of nodes a and
c oscillates there. The calibrated bench has not been run on the drawn cell with the two changes.

The larger bypass over-compensates the schematic, which now leads where the drawn cell lagged. inplace on
the schematic gives 0.097 deg at tt, 0.049 deg at ss_cold, 0.056 deg at ff_hot and 0.143 deg at ss_hot
(integrator c at -0.143 deg), so the integrator_phase row is missed on the schematic at ss_hot. No single
bypass meets the row on both: the drawn cell at ss_cold needs about 47 um, and the schematic at ss_hot
allows about 45 um. Sized for the drawn cell, the bypass is the one to take once the drawn cell's other benches run.

## Model

The real-number model in model/ holds the ladder as its equations, with every value taken from block runs of
the schematic at the corner. cal_sar.sv runs in it unchanged, so the model replays the power-up calibration
cycle by cycle on the 500 kHz bench clock and then reads its own -0.5 dB band edge at the code it chose.
benches/model.py measures the blocks, writes the parameter file, runs the model and compares its edge with the
transistor filter's AC edge at the same code (band_edge_agreement_pct, at most 3% either way).

### Blocks

| File | Block | Equation |
|---|---|---|
| model/ota.sv | OTA | i = G(n) Vs(n) tanh(u/Vs(n)), u = (v_in + V_os)/(1 + s tau) |
| model/scaler.sv | scaler_c1, scaler_c2 | Y(s) = G_leak + s C (1 + s tau_z)/(1 + s tau_p), and I_dc into its node |
| model/comparator.sv | comparator | at the rising strobe, cmp = (v_a - V_th > V_os,cmp) |
| model/nano_scaler_model.sv | ladder, switches, cal_sar | node equations below |
| model/parameters.sv, model/complex_math.sv | packages | parameter file reader, complex arithmetic |

G(n) is the OTA's small-signal G at code n, a table of all 32 codes, so the DAC's real steps are in the
model rather than the line G16 (16 + n)/32. Vs(n) is chosen so that the G at 100 mV differential input is the
measured fraction k(n) of the small-signal G, which is what Gaa meets in a calibration trial
(tanh(x)/x = k(n) with x = 100 mV/Vs). The excess phase at 3 kHz becomes a first-order pole with
tau = -tan(phi)/(2 pi 3 kHz). The OTA leads slightly at tt, ff_hot and ss_hot, which gives a negative tau. A
negative tau is kept as a pole in the AC, while the time steps apply it as 1 + s |tau|, since backward Euler
cannot hold an unstable pole (it changes a 334 us ramp by less than 1e-4).

Each node carries its scaler, the output admittance of the OTAs that drive it, the input capacitance of the
OTAs it drives and its CMFB's inputs (node a: four OTA outputs and two inputs, nodes b and c: two of each).
Gaa, Gba, Gcb and Gcc drive their nodes crossed, so the ladder's gain is

    V_c/V_in = (G_in1 + G_in2) G_ab G_bc / ((Y_a + G_aa)(Y_b (Y_c + G_cc) + G_cb G_bc) + G_ba G_ab (Y_c + G_cc))

with each G taken at the code and with its pole. The model's band edge is the last frequency where this gain,
against its value at 10 Hz, falls through -0.5 dB, found on a sweep of 400 points a decade and then by
bisection on the exact response.

During calibration the switches put Gin, Gba and Gab on vcm and Gaa on the swapped 100 mV reference, and the
comparator's threshold follows pol. The analog part advances in steps of 100 ns, a quarter step off the
clock edges. Each scaler and each OTA pole is integrated by backward Euler as a companion conductance and
history current, and the OTA currents reach the nodes one step late, which is 1/850 of the integrators' time
constant. rst_int holds the three nodes and the scalers' states at zero.

The mismatch bench can feed a sample into the same model. A key `<instance>.<name>` overrides the cell's
`ota.<name>` or `scaler_c1.<name>` for one instance (for example gaa.offset, gin1.g.17, sca.dc_error), and
a missing key stops the model.

Icarus Verilog (iverilog -g2012, version 13) runs the model. It takes real-valued ports between modules,
reads the parameter file with $fscanf, compiles cal_sar.sv as it is and runs a whole calibration in about
2 s, and CI already installs it. Verilator would need a C++ harness for every run and a model without
delays. `make model` compiles it alone, and tests/test_model.py checks it on ideal parts: the ramp at
code 16 and the codes of both passes, the band edge against a Python ladder of the same parts (within
0.01%), and the two passes moving apart and cancelling under a 3 mV offset of one Gin unit.

### Parameters

benches/model.py takes every value from short runs through the corner's header and the sign-off netlist. The
whole bench takes 1.5 to 2 minutes a corner.

| Parameter | Run | Reading |
|---|---|---|
| G(n), OTA phase | OTA with its CMFB on the bias cell, outputs closed through 0 V sources as in ota_gm, AC at 3 kHz at each code | differential output current per volt |
| k(n) | the same, DC at +100 and -100 mV differential at each code | (I(+100 mV) - I(-100 mV))/(0.2 V G(n)) |
| V_os | the same, inputs at vcm, code 16 | output current over G |
| OTA and CMFB port admittances | the same at code 16, drive moved to the outputs, probes between the OTA and its CMFB | C and G at 3 kHz |
| C, tau_z, tau_p, G_leak, I_dc | scaler_c1 and scaler_c2 each alone on the bias cell at code 16, inputs held through 1e6 H, 0 V probes at its pins, AC from 10 Hz to 10 MHz and the operating point | see below |
| V_os,cmp | the comparator alone through one calibration trial a run, bisected over +-32 mV in 8 runs (the mismatch bench's code) | trip point against 400 mV, to 0.25 mV |

C is the mean equivalent capacitance between 1 and 6 kHz, where the band edge lies at any code, and
tau_z - tau_p is the slope of its phase there. G_leak is the conductance at 10 Hz. The pole sits where the
scaler has lost 45 degrees against a capacitor, which is its damped resonance (110 kHz for scaler_c1 at tt,
142 kHz at ff_hot, 93 kHz at ss_hot), and the zero lies within 11% of it. The fit holds the phase at
3.16 kHz to 0.001 deg and |Y| to 0.3% at 6.3 kHz. It does not follow the rise of C toward the resonance
beyond that (0.6% at 10 kHz). The scaler's bias does not follow the code: at tt its C, tau and leakage at
codes 0, 8, 16 and 24 agree to 1e-5, so the bench measures it at code 16.

Some of the values, from `signoff sim signoff/nano_scaler.toml model` at each corner (schematic):

| Value | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| G16 (uS) | 3.991 | 3.436 | 4.565 | 3.554 |
| k(16) at 100 mV | 0.973 | 0.940 | 0.986 | 0.938 |
| OTA tau (ns) | -8.4 | +8.0 | -21.2 | -14.5 |
| scaler_c1 C (pF) | 341.7 | 370.5 | 306.9 | 364.7 |
| scaler_c1 G_leak (nS) | 4.17 | 4.57 | -0.17 | 14.1 |
| OTA output, CMFB input (pF) | 0.41, 2.04 | 0.46, 2.24 | 0.38, 1.84 | 0.46, 2.24 |
| comparator offset (mV) | +0.125 | +0.125 | -0.125 | +0.125 |

The nominal offsets are below 6 nV for the OTA and below 0.1 pA for the scalers' DC error, and the
comparator's is within its 0.25 mV step of zero.

### Results

`signoff sim signoff/nano_scaler.toml model --corner CORNER` (schematic, the parameters from the schematic's
block runs at the same corner). Both passes chose the same code at every corner.

| Corner | Model code | Model edge | Transistor edge at that code | band_edge_agreement_pct |
|---|---|---|---|---|
| tt | 18 | 3117.0 Hz | 3114.2 Hz | +0.09 |
| ss_cold | 28 | 3201.6 Hz | 3200.0 Hz | +0.05 |
| ff_hot | 10 | 3052.6 Hz | 3048.9 Hz | +0.12 |
| ss_hot | 26 | 3251.1 Hz | 3239.3 Hz | +0.36 |

At tt node a reaches 373.6 mV at the first strobe (code 16), which is G16 k(16) 100 mV 334 us over node a's
345.8 pF (375.1 mV) less 0.4% of droop through the 7.9 nS of leakage and OTA outputs on the node. At ss_hot
the model's DC gain is -0.053 dB against -0.031 dB on the transistors, since the scaler's 14 nS of leakage at
10 Hz sits across node c.

The model's edge is the transistors' to 0.4% or better, so its codes show where the calibration itself
lands. At the model's codes the transistors' edge is 3.8% high at tt, 6.7% at ss_cold, 1.6% at ff_hot and
8.0% at ss_hot. Most of it is Gaa's compression, since the calibration times G at 100 mV while the edge
follows the small-signal G. k is 0.975, 0.954, 0.980 and 0.936 at those codes, which alone lifts the edge by
2.5, 4.8, 2.0 and 6.9%. The calibrated bench chose 16, 27, 8 and 20 at the same corners, and the model does
not hold what separates the two (node a's common mode at the strobe, the servo's limit cycle, the scaler
under the swing).

### Failures met

- **Scaler pole in the right half plane.** The first fit took the zero and the pole as a pair fitted by least
  squares to the equivalent capacitance between 1 and 6 kHz. At tt and ss_cold that gave a doublet near
  7 to 21 kHz, but at ff_hot the scaler lags in the band (-0.024 deg at 3.16 kHz) while its C rises toward
  the resonance, which no such pair can show, and the fit put the pole at tau_p = -23.6 us, so the bench
  stopped (model, ff_hot). Fix: C and the net time constant from the band, the pole from the 45-degree
  point, as above.
- **CMFB counted at every OTA output.** The first OTA run read the output admittance with the CMFB on the
  same node, 2.45 pF differential at tt, and node a took four of them. The edge at code 16 came out 0.85%
  low (2909 Hz in a scratch ladder of the same parts against 2935 Hz from the transistors' AC at tt).
  Probes between the OTA and its CMFB split this into 0.41 pF for the OTA and 2.04 pF for the CMFB, which
  each node carries once. Without any port load the edge was 1.26% high (2972 Hz).
- **scaler_c1 alone on the bias cell at code 31.** In a scratch run at tt its operating point fell back on
  ngspice's transient one, while codes 0 to 24 converged. The bench measures the scalers at code 16 only.
- **Icarus Verilog limits.** Icarus 13 takes no unpacked structs and no package-scoped task calls, its
  functions can neither have output arguments nor call tasks, and instance, cell, edge and table are
  keywords. The complex arithmetic is therefore a pair of tasks on two reals, imported from a package,
  and the sweep that finds the band edge is a task.

### Calibration against node a's DC error

`make model-sweep` (doc/model_sweep.md, parameters of the CI run on commit 299a33d, schematic) replays the
model's calibration with node a's DC error stepped from -0.5 to +0.5 of G16*Vref. Both passes stay off the
rails within +-0.34 of G16*Vref at tt, +-0.27 at ff_hot and ss_hot, and only +-0.05 at ss_cold, where the
nominal code (27 in the transistor calibration) already sits near the top of the range. The mismatch
bench's replay reads node a's DC error from -39 to +44% of G*Vref at ss_hot, so the clipped passes there are
expected until the scaler's DC error meets its budget.

### Replay of calibration in the mismatch bench

The mismatch bench lets cal_sar calibrate each sample again in the model, on the sample's own node-a terms,
and then reads the sample's transistor band edge at the code it chose. All terms come from the sample's one
netlist (band.sp), since a second netlist draws other values for the same devices. 0 V probes sit at each
output of Gin1, Gin2, Gaa and Gba and between node a and each pin of its scaler.

| Key | Term | Reading in the sample |
|---|---|---|
| gin1.offset, gin2.offset, gaa.offset, gba.offset | OTA offset as the model adds it (i = G (v + V_os)) | i_out/G - v_in at rest at code 16, with the unit's own in-place G at 10 Hz |
| sca.dc_error | scaler_c1's differential DC error at node a | current from the scaler into node a at rest, plus the cell's leakage times node a's voltage |
| comparator.offset | comparator offset | the comparator alone through one trial a run, bisected (as before) |
| gaa.g.0 to gaa.g.31 | Gaa's G against code | the cell's table times Gaa's in-place G over the cell's G at 3 kHz, taken at codes 0, 8, 16, 24 and 31, linear between them and held flat beyond the last code whose AC stood |

Every other value is the cell's, from the model bench's own block runs (OTA against code, scaler_c1 and
scaler_c2), made again in each sample on the corner's header with the mismatch sections swapped for the
plain ones. In the mismatch bench the OTA run takes every fourth code (0, 4, ..., 28 and 31) and the codes
between are a straight line, which cut a sample from about 2 minutes to 80 s at ss_hot; G is linear in code
by design, and Gaa's own table comes from the sample anyway. Nothing is kept between samples or benches. When the operating point at rest falls back on
ngspice's transient one, the same terms are read at the end of the 2 ms power-up transient, provided the
output has drifted less than 0.1 mV over its last 0.5 ms.

Note that the bench's older gaa_offset_mv and gin_offset_mv are the input that nulls the output, which is
the negative of the model's V_os (gaa_model_offset_mv and the like).

| Figure | Meaning |
|---|---|
| replay_pass1, replay_pass2, replay_code | the replay's passes and final code |
| converged | 1 when done rose and neither pass ended at code 0 or 31, otherwise 0 |
| band_edge_hz, band_edge_error_pct | the sample's AC at the replayed code (same netlist, same 100-points-a-decade sweep as band_edge_codeN_hz), against 3 kHz |
| model_band_edge_hz | the model's own edge at that code |
| sca_dc_error_na | scaler_c1's DC error at node a |
| node_a_dc_error_na, node_a_dc_error_pct | G_in1 V_os,in1 + G_in2 V_os,in2 - G_aa V_os,aa - G_ba V_os,ba + I_sca at code 16, and that against Gaa's G times 100 mV |

The node-a DC error is the current that adds to Gaa's reference current in the first pass and subtracts from
it in the second, so the two passes part by about twice its share. By design it must stay below 10% of
G Vref (40 nA at code 16). The comparator's offset is not part of it. A sample takes about 2 minutes: 40 s
for the band run, 13 s for the comparator, 65 s for the block runs, 2 s for the model and 5 s for the AC.

The comparator's offset still comes from a deck of its own, so its draw is not the one of the comparator in
the sample's filter.

#### Results at ss_hot

`signoff sim signoff/nano_scaler.toml mismatch --corner ss_hot --samples 20 -j 2` (schematic, 24 minutes).
19 samples were replayed. Sample 7 has no replay, because its AC at code 16 (where the offsets are read)
fell back on ngspice's transient operating point, so both rows count it as missing. The output offset
sigma over the 20 samples is 24.1 mV.

| Sample | Output offset (mV) | I_sca (nA) | Node-a DC error | Comparator (mV) | Passes | Code | converged | Edge at the code | band_edge_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -13.3 | -68.0 | -22.7% | +6.875 | 31, 17 | 24 | 0 | 3190.6 Hz | +6.35 |
| 2 | -44.6 | -101.4 | -40.7% | +4.125 | 31, 18 | 25 | 0 | 2592.8 Hz | -13.57 |
| 3 | +2.7 | +32.3 | +19.8% | +2.125 | 19, 31 | 25 | 0 | 3010.6 Hz | +0.35 |
| 4 | -2.7 | +130.7 | +38.7% | -3.375 | 15, 31 | 23 | 0 | 2854.0 Hz | -4.87 |
| 5 | -9.2 | +61.8 | +29.0% | -1.375 | 20, 31 | 26 | 0 | 2982.9 Hz | -0.57 |
| 6 | -33.1 | -100.8 | -29.7% | +3.875 | 31, 18 | 25 | 0 | 3139.1 Hz | +4.64 |
| 8 | -26.5 | -76.1 | -18.8% | -1.875 | 31, 21 | 26 | 0 | 3320.7 Hz | +10.69 |
| 9 | -53.7 | -79.3 | -17.8% | +7.125 | 31, 28 | 30 | 0 | 3163.9 Hz | +5.46 |
| 10 | +11.3 | +9.3 | -0.5% | +5.375 | 30, 27 | 29 | 1 | 3294.6 Hz | +9.82 |
| 11 | -3.2 | -19.1 | +2.1% | -0.125 | 26, 30 | 28 | 1 | 3227.2 Hz | +7.57 |
| 12 | -1.6 | -12.7 | +3.7% | +9.125 | 27, 29 | 28 | 1 | 3282.5 Hz | +9.42 |
| 13 | -49.2 | -122.2 | -36.4% | +10.125 | 31, 15 | 23 | 0 | 2804.7 Hz | -6.51 |
| 14 | -9.9 | -72.4 | -8.1% | +5.875 | 29, 24 | 27 | 1 | 3251.1 Hz | +8.37 |
| 15 | +44.8 | +144.6 | +36.4% | -6.375 | 19, 31 | 25 | 0 | 2831.6 Hz | -5.61 |
| 16 | +11.8 | +14.7 | -1.6% | +4.875 | 29, 26 | 28 | 1 | 3390.2 Hz | +13.01 |
| 17 | +9.4 | +82.9 | +19.8% | +2.875 | 21, 31 | 26 | 0 | 3268.2 Hz | +8.94 |
| 18 | -9.6 | -7.6 | -8.9% | +1.625 | 29, 20 | 25 | 1 | 3363.2 Hz | +12.11 |
| 19 | +3.8 | -72.9 | -22.4% | -2.875 | 31, 20 | 26 | 0 | 3262.4 Hz | +8.75 |
| 20 | -3.1 | -53.8 | -13.7% | -5.609 | 31, 25 | 28 | 0 | 3342.0 Hz | +11.40 |

Both rows are missed. Only 6 of the 19 replays converge, and those are exactly the samples whose node-a DC
error stays within the 10% budget. In the other 13 one pass runs into code 31. The node-a DC error is
-3.8% on average with a sigma of 23.7%, and the scaler's DC error (sigma 79 nA, from -122 to +145 nA) makes
most of it, while the four OTAs together move it by 0.2 to 44 nA. A pass that clips at 31 leaves the mean short of the code
the sample needs, which is why samples 2 and 13, with the largest negative errors, end 13.6% and 6.5% low.

9 of the 19 edges lie within +-8%. The converged samples end +7.6 to +13.0% high (+10.0% on average), which
is the same lift that the nominal design shows at ss_hot (+8.0% at the model's code, see Results): the
calibration sets Gaa's G at 100 mV, where it is compressed by 6%, while the edge follows the small-signal G.
So the band edge under mismatch needs both the scaler's DC error inside its budget and a calibration that
does not read the compressed G.

The model's own edge at the replayed code is not a figure of the rows. In these samples it lies -6.5% to
+23.9% from the transistors', because only node a's terms and Gaa's table are the sample's, while the other
OTAs keep the cell's G. Sample 2, for example, shows Gaa at 3.06 uS in place against 3.55 uS in the cell, and
its edge at code 16 is 1921 Hz on the transistors.

### Logic bench

tests/logic/logic_tb.sv runs cal_sar unchanged through whole calibrations on node a's ramp equation,
v_a = G(n) (+-Vref + V_off) t / C_a with G(n) = G16 (16 + n)/32, C_a = 345.8 pF, Vref = 100 mV and t from
the fall of rst_int to the rising strobe. The comparator decides at the strobe against +-400 mV with its own
offset. The bench works out the expected codes itself, with a successive approximation of its own on the
ramp of a 334 us integration, and the final code as the rounded mean (p1 + p2 + 1)/2. G16 is chosen so that
a pass's crossing lies halfway between two codes, which leaves no ties. benches/logic_tb.py (`make logic-tb`,
bench logic_tb) prints each case, one FAIL line for each failed check and `failures = N`. A run that never
reaches its count, or whose count differs from its FAIL lines, stops with exit 2.

| Case | G16 from a crossing at | V_off | Comparator | Expected pass1, pass2, code |
|---|---|---|---|---|
| nominal | code 18.5 | 0 | ideal | 18, 18, 18 |
| nominal_g16 | G16 = 4 uS | 0 | ideal | 17, 17, 17 |
| odd_sum | code 17 | +4 mV | ideal | 15, 18, 17 |
| g_low | code 33 | 0 | ideal | 31, 31, 31 |
| g_high | code -0.7 | 0 | ideal | 0, 0, 0 |
| g_lowest_code | code 0.5 | 0 | ideal | 0, 0, 0 |
| g_highest_code | code 30.5 | 0 | ideal | 30, 30, 30 |
| offset_clips_pass2 | code 18.5 | +40 mV | ideal | 8, 31, 20 |
| offset_clips_pass1 | code 18.5 | -40 mV | ideal | 31, 8, 20 |
| comparator_offset | code 18.5 | 0 | +30 mV offset | 21, 15, 18 |
| comparator_stuck_low | G16 = 4 uS | 0 | never trips | 31, 0, 16 |
| after_mid_reset | code 18.5 | 0 | ideal | 18, 18, 18 |

Each case checks both passes, the code, and cal, pol and rst_int low once done rises, then the code and done
again 100 us later. For the reset case rst_n drops 1.2 ms into the first pass, every output must be at its
reset value while it is low (code 16, done, pol, strobe, pass1 and pass2 low, cal, rst_int and samp high),
and a whole calibration follows. `signoff sim signoff/nano_scaler.toml logic_tb`: failures = 0.

### Planted faults

The model bench also prints converged, defined as in the mismatch bench. On the clean design it is 1 at every
corner, with both passes at 18, 28, 10 and 26 (Results above, and 26 again at ss_hot after the change).

| Fault | Patch | Caught by | Run |
|---|---|---|---|
| cal_sar_mean_truncated | the final code is (p1 + p2)/2 truncated | logic_bench | logic_tb: failures = 8 (the code in odd_sum, both clipping cases and the stuck comparator, each at done and 100 us later) |
| dac_bit4_half_units | bit 4's DAC unit drawn as a copy of bit 3's (eight units) | model_converged | model at ss_hot: both passes at 31, converged = 0, where the clean cell gives 26, 26 and converged = 1 |

With bit 4 at eight units, G at codes 16 to 31 falls by a quarter of G16, so the DAC reaches at most
39/32 G16. The model's calibration at ss_hot, which needs code 26 (42 units), then runs both passes into
code 31 (model, ss_hot, with the patch). By the unit count ss_cold (code 28, 44 units) clips as well, while
tt (34 units) and ff_hot (26 units) still land inside the range. The transistors' edge at code 31 is
2994.7 Hz at ss_hot, so a band-edge row alone would not see the fault there. By the same count the edge falls
from code 14 (30 units) to code 16 (24 units), which code_sweep's reversals also read.

### Failures met in the replay

- **Node a named inside the ladder.** The first replay read node a as v(xdut.xfilter.ap), but ap and an are
  ports of the filter, so the net is xdut.ap. ngspice printed an error in the operating-point step, which
  the bench reads as a failed operating point, and both samples of a 2-sample run at ss_hot showed
  op_converged = 0 and no replay (mismatch, ss_hot, 2 samples). Once the same terms were also read at the
  end of the transient, that step failed too, and both samples stopped without an output offset. Fix:
  v(xdut.ap) - v(xdut.an).
- **An AC run on a fallback operating point.** In sample 1 at ss_hot the AC at code 31 fell back on
  ngspice's transient operating point, and the first replay wanted every code, so it did not run. Gaa's
  table now takes the codes whose AC stood and holds the outermost ratio flat beyond them. Code 16 is still
  needed, since the offsets are read there.
- **A comparator run stopped at the strobe.** In a first 20-sample run at ss_hot, sample 20's last bisection
  step (within a quarter millivolt of its trip point) stopped with Timestep too small at the strobe, which ended the sample.
  Such a run is now made once more an eighth of the last step (0.03 mV) higher, and sample 20 then gave
  -5.609 mV. The other samples gave the same figures in both runs.
