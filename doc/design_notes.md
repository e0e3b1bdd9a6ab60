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
  replica half (copies of MY, the shift supply, the shift resistor with its bypass, the shift sink and M2) has
  its high node hr held V_SG(xpw) - V_SG(xpst) below vdd, a difference of two PMOS in weak inversion whose
  thresholds cancel (about 0.25 V at tt, 0.19 V at ss_cold, 0.30 V at ff_hot). The servo moves the shift
  current, so the shift is that target less V_GS of M2 at every corner and code. The shift current has its own
  PMOS supply (xmta, xmtb) matched to its sink, so MY carries I1 alone and the shift current no longer comes
  out of I1. bcas is hr itself, and MC is narrow (2u/1u) so its V_GS puts casca between M1's and its own
  saturation. vcm now takes half a core unit instead of I_DAC/2, so it stays put over codes (0.483 V at tt).
  On the schematic at tt (scaler_op), drna sits at 0.989, 0.965 and 0.949 V at codes 0, 16 and 31, and at
  0.79 to 1.06 V over ff_hot, ss_hot and ff_hot at 1.08 V.
- **Servo target from a PMOS V_SG alone.** With hr held one PMOS V_SG below vdd the target spans 0.18 V (ff_hot)
  to 0.39 V (ss_cold), too little for MY at the first and too much for M1 at the second. A PMOS V_SG less an
  NMOS follower's V_GS fell to 0.02 V at ss_cold through the follower's body effect, and the servo ran into the
  rail. Fix: the PMOS pair above.
- **Servo loop.** Without a bypass across the replica's shift resistor the servo rang at ss_cold (hr 0.64 V at
  100 us, 0.94 V at 200 us of a power-up transient). Fix: the replica copies the 2 pF bypass, which takes the
  servo's gain away above 20 kHz, and 5.4 pF on vsh.
- **M2 long for the shift sink's headroom.** M2 and M4 at 1.75u/16u (to raise V_GS2 so that the shift sink keeps
  its V_DS at ff_hot) cut the follower loop gain to 26 dB at 3 kHz and gave the scaler a loss of 1.0 deg at
  3 kHz and 7.4 deg at 20 kHz (scaler_ac, tt). Fix: M2 and M4 back at 7u/2u and 9u/2u, and MY at 4u/8u
  (I1 = 0.15 uA at tt): 31.7 dB at 3 kHz, 26.7 dB at 20 kHz, 57.7 deg (fvf_loop, tt), band 20.8 Hz to
  30.1 kHz, Ceq 330.6 pF and -0.26% at +-210 mV (scaler_ac, tt). The shift sink then works below its V_DSsat
  at ff_hot (-69 mV margin at code 16), which is not closed.
- **Open at the corners (schematic).** scaler_ac at ff_hot gives Ceq 244 pF (-27%) and no band, and at ss_hot
  310 pF with 12.8 deg at 100 Hz. scaler_op shows why: mirror 3's low-voltage cascode (its gate drop is a
  mirror current times xr3a) is 242 mV out of saturation at ff_hot, and mirror 2's cascode (gate on vcas) is
  129 mV out at ss_hot, both at code 16. At ss_cold the operating point is found only by a power-up transient
  (drna 0.905 V, hr 0.894 V), and gmin and source stepping both fail. The mirror chain's stacks need the same
  treatment as the follower: no gate drop that is a bias current times a resistor.
- **Shift sink against the output sink.** A better shift sink (higher output resistance) moved band_low from
  15 Hz to 250 Hz, because the output sink's 20 to 47 nS of output conductance had been cancelled only by the
  stacked shift sink's finite output resistance. To try: a scaled copy of the output sink on the replica source.
- **vcm law.** The default law (w=4u l=2u diode, 0.25 V drop) gave vcm of 0.445, 0.426 and 0.497 V at tt,
  ss_cold and ff_hot, the wrong way between tt and ss_cold. Fix: the V_GS of the scaler's unit NMOS (w=1u l=4u)
  at I_S plus 0.18 V, which gives 0.49, 0.58, 0.41 and 0.53 V at tt, ss_cold, ff_hot and ss_hot with an ideal I_S.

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
- **Start-up at ss_cold.** With the 10 ms supply ramp the startup bench finds the bias generator dead at
  ss_cold (it reports 1e6 us, the value it gives when I_S stays below half its tt value). The 10 us ramp starts
  it, as the second review of the plan predicted. Not fixed yet.
- **gm_tune_high at ff_hot and ss_hot.** +34.9% at ff_hot with the first OTA (vtune reached 1.12 V at code
  31), +17.7% with the midpoint-referred MR, whose gate runs out of headroom at code 31 (1.25 V of 1.32 V), and
  -46.9% at ss_hot, where G falls at code 31. Not fixed yet.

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
- **Supply ramp from 0 V.** With the regulated-cascode OTAs a 10 us ramp stops with 'timestep too small' near
  0.19 V of supply, with and without KLU, uic or a decoupling capacitor. A 50 us ramp with uic runs at tt, but
  still stops at ss_cold (at 0.37 V). The whole-filter benches use the 50 us ramp and release rst_n at its end.
