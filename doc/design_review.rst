Design review
=============

The plan was reviewed before design started, by reviewers who had only the specification and the plan and
who worked concrete cases through it. A second review of the plan added R-1 to R-3. Each row gives the
failing case, its severity, the fix that the design carries and the bench or test that covers it, with the
corners where that bench runs in CI. "Open" means the covering run does not yet show the fix working at every
corner; signoff/pending then lists the row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A plain FVF has an input window of Vth2 - Vdsat1 whatever vcm is, about 0.1 V at tt and none at
       ff_hot, against +-200 mV a side during calibration. The scaler stops being a capacitor and the ramp bends.
     - Blocks band_edge and the scaler rows at ff_hot
     - Level-shifted follower (rppd drop carrying a bias copy between M1's drain and the M2/M4 gates).
       Ceq within 5% of rest at +-210 mV a side.
     - scaler_ac (ceq_offset_pos_pct, ceq_offset_neg_pct), all four corners
   * - DR-2
     - Reset shorts node a but not Cb. The follower slews Cb at about 7 mV/us, so a trial starts high and
       every later bit is cleared.
     - Blocks band_edge
     - A reset gate across Cb in each scaler (rst, rstb), closed with the node reset.
     - calibrated (reset1_a_mv ... at the end of each Reset), all four corners
   * - DR-3
     - A tail-current DAC cannot give +40% of G in a strongly degenerated OTA; light degeneration costs THD.
     - Blocks gm_tune_high, thd, band_edge
     - Fixed tail, G tuned at the triode device's gate by a master replica loop, G = G16 (16 + code)/32.
     - ota_gm and thd, all four corners
   * - DR-4
     - Constant currents on node a (offsets, scaler DC error) give 7.6% sigma of trim error.
     - Blocks mc_band_edge
     - Two-pass calibration with the reference and threshold negated, codes averaged.
     - calibrated (code_pass1, code_pass2); mismatch with the model's replay is not built yet
   * - DR-5
     - A two-pair StrongARM saturates at 400 mV and its trip point moves with common-mode difference.
     - Blocks mc_band_edge, band_edge
     - Threshold stored on series sampling capacitors, one input pair.
     - benches/comparator.sp (own check), calibrated
   * - DR-6
     - Weak-inversion CMFB pairs are linear to about +-60 mV; node a's common mode drifts 30 to 80 mV.
     - Blocks mc_band_edge
     - rppd-degenerated CMFB pairs, linear to +-260 mV a side.
     - calibrated (strobe_cm_worst_mv), all four corners
   * - DR-7
     - Bench references at a fixed common mode while vcm moves with the corner.
     - Blocks band_edge at ss_cold and ff_hot
     - Floating references whose midpoints calsw ties to vcm through matched rppd pairs.
     - calibrated at ss_cold and ff_hot
   * - DR-8
     - A plain mirror chain gives 40 to 90 nA of DC error; one sized for matching puts its poles near 1 MHz.
     - Blocks output_offset_sigma or scaler_band_high
     - Size by weight: replica pair for matching, mirror stages 1 and 2 small with rppd degeneration.
     - mismatch (output_offset_mv) at ss_hot, scaler_ac
   * - DR-9
     - The scaler's output bias falls below what trimmed trials need at ss_cold.
     - Blocks band_edge at ss_cold
     - Output stage carries 1.3 times the largest trial current; scaler bias is a copy of I_DAC.
     - calibrated at ss_cold
   * - DR-10
     - Gaa stays on the reference through Reset and the reset gate's R_on is high at ss_cold.
     - Blocks band_edge at ss_cold
     - Gaa's input sits on vcm during Reset; reset gates of 5 kOhm or less at ss_cold.
     - calibrated at ss_cold (reset1_a_mv ...)
   * - DR-11
     - Nodes b and c integrate the ramp and saturate in every trial, and nothing resets them.
     - Costs margin
     - Gab's input tied to vcm during cal, nodes b and c reset with node a; the bench runs on after done.
     - calibrated (b_after_done_mv, c_after_done_mv), all four corners
   * - DR-12
     - The DAC's step and range are short at the slow corners and the SAR truncates.
     - Blocks gm_tune_high, costs band_edge margin
     - Linear G law (-50% to +47%), integration 167 cycles so the result is rounded.
     - ota_gm, calibrated at ff_hot
   * - DR-13
     - A long transient of the whole circuit takes too long for CI.
     - Costs CI time
     - Bench clock 500 kHz, few saved nodes, the four corners side by side, no capacitor on the clock net
       (18.3 minutes at tt alone).
     - CI wall time of the calibrated bench
   * - R-1
     - Calibration starts before the bias has settled, so the first trial at ff_hot keeps a wrong top bit and
       the mean lands 11.5% high.
     - Blocks band_edge at ff_hot
     - cal_sar holds cal and rst_int for 64 cycles after rst_n before the first trial; the calibrated bench
       starts from a 10 us supply ramp from 0 V with rst_n released at its end.
     - calibrated, all four corners
   * - R-2
     - A 0.35 V level shift leaves too small a window at ff_hot, and no fixed vcm suits every corner.
     - Blocks the scaler rows and band_edge at the extremes
     - vcm is made as the V_GS of an NMOS diode at the scaler bias plus an rppd drop, so it tracks the
       follower; the scaler's shift is sized for ff_hot.
     - scaler_ac with offsets, at ss_cold and ff_hot
   * - R-3
     - A 10 us supply ramp can start a bias generator whose start-up branch is dead.
     - Blocks every row at the corner where it happens
     - The startup bench ramps the supply in 10 us and in 10 ms from zero initial conditions and reports
       the worse settling time.
     - startup, all four corners
   * - B-1
     - Found when the ladder was first assembled: a scaler on a high-impedance node closes a loop through
       the node, with a gain of N*Cb/C_node (about 75) times its chain's response, so the filter went into a
       700 kHz limit cycle and a lone scaler collapsed after a 50 nA kick. AC benches cannot show it.
     - Blocks every row
     - A damping network across each scaler's inputs (10 kOhm in series with 12 pF in scaler_c1), counted
       into Ceq with Cb cut to 40.84 pF. It costs about 25% more MIM area.
     - scaler_step (ring_ratio, collapsed), all four corners
   * - B-2
     - Found in the assembled ladder: each scaler pushes about 0.3 uA of common-mode current into its node,
       the diode-output CMFB leaves 17 to 37 mV of common-mode offset, and the OTA's G moves with its input
       common mode, so the filtering OTAs run at another G than the one that was trimmed.
     - Blocks band_edge
     - A CMFB with a high-impedance output (66 dB of loop gain at DC, Miller capacitors in the OTAs), and an
       OTA whose MR gate stands on the source midpoint, so MR's overdrive follows the input common mode
       (-0.03%/mV against -0.47%/mV).
     - cmfb_loop (cm_offset_mv), calibrated (strobe_cm_worst_mv, own row strobe_common_mode), all corners
   * - B-3
     - Found in the first calibrated run: node a carries four OTA outputs of about 15 MOhm each, so the
       calibration ramp bends (12 to 16% short of a straight ramp at 400 mV) and the two passes agree on
       code 21 where the AC trim search gives 17. The calibrated band edge lands 14.6% high at tt.
     - Blocks band_edge_tt and band_edge
     - Regulated cascodes on the OTA's NMOS sinks and low-voltage cascodes on its PMOS mirrors: 1.45 GOhm
       differential at tt, against 14 MOhm before.
     - ota_gm (rout_mohm, own row ota_rout), calibrated, all four corners
   * - L-2
     - Found in review of the first landing: scaler_ac and fvf_loop biased the scaler with ideal currents, on
       which it met its rows and then failed in the filter (band 159 Hz to 9.5 kHz on the real bias).
     - Blocks the scaler rows and band_edge
     - scaler_ac, fvf_loop and scaler_step bias the scaler through cells/bias.spice at code 16; vcm reaches
       the inputs through a buffer, as the CMFB's gates read it. fvf_loop also prints its loop gain at 3 kHz
       and 20 kHz, with an own row on the 3 kHz figure. The scaler's bias no longer moves with the code.
     - scaler_ac, fvf_loop (own row fvf_loop_gain, 30 dB at 3 kHz), scaler_step, scaler_op, all four corners
   * - L-6
     - Found in review of the first landing: at tt the band edge was lifted (+3.3% at code 16, +6.49% after
       calibration) and the ripple was 0.74 dB, from integrator phase: the OTA lagged 0.325 deg at 3 kHz and
       the scaler on the real bias led about 0.3 deg, and both raise Q.
     - Blocks band_edge_tt and band_edge
     - An rppd from each OTA mirror diode's drain to its gate cancels the mirror pole (OTA alone -0.05 to
       +0.01 deg at 3 kHz over the corners); the scaler's mirror-1 bypass caps cut from 1.35 pF to 0.87 pF
       (in place -0.04 deg at 3 kHz at tt), retuned to 1.85 pF with the servoed scaler. The inplace bench
       measures each integrator's excess phase in the ladder and builds a ladder model from the parts it
       measures.
     - calibrated at tt (-2.18%, 0.51 dB in the CI run on 4237b72); inplace (own rows integrator_phase,
       0.1 deg, and ladder_model_error, 0.5%), all four corners, met on the schematic (0.091 deg and 0.42% at
       worst); open on the extracted scaler_c1 (D-1)
   * - L-1, L-9, P-1
     - Found in review of the first landing: the scaler's bias followed I_DAC and its level shift and cascode
       gate were bias currents times resistors, so the follower's high node left its window at ss_hot and at
       fast, hot, 1.08 V, and at ff_hot the band edge fell with the code, so the calibration ended at code 1.
       A V_GS-referred shift moves the wrong way between the corners.
     - Blocks every filter row at the corners
     - A servo: a replica half holds its high node the difference of two weak-inversion PMOS V_SG below vdd,
       the shift follows, and the cascode gates come from that node and from the scaler's own NMOS level.
       The scaler's bias comes from the core, so it no longer moves with the code. The +-210 mV offsets at
       ss_cold, ff_hot and ss_hot and the 50 mV saturation margin are still open.
     - scaler_ac, scaler_op (own row scaler_saturation), fvf_loop, scaler_step, code_sweep (own row
       band_edge_monotonic), all four corners
   * - L-3
     - Found in review of the first landing: the mismatch bench and the ota_gm, cmfb_loop and noise benches
       read operating points that ngspice reached through its transient fallback.
     - Makes output_offset_sigma and the block rows meaningless
     - The bias core's cascodes keep xn1 and xn2 saturated at ss_cold, so the block benches converge. The
       mismatch bench reads the output offset from a converged operating point or from a settled power-up
       transient, and a sample with neither fails. Every AC run of the whole filter, thd's sine run (which now
       starts from the operating point) and scaler_op fail on a fallback operating point.
     - ota_gm, cmfb_loop, noise, calibrated, code_sweep, inplace, thd, scaler_op, all four corners; mismatch
       at ss_hot, 20 samples
   * - L-4, L-5, P-2 to P-5
     - Found in review of the first landing and of the revised plan: 34 to 53 mV of output offset sigma at
       tt, from the scaler's DC error (133 to 158 nA) and the OTAs' (62 nA), against a budget of 8 nA per OTA
       and 35 nA per scaler; the OTA's sink node leaves no room below vcm - 0.27 V at ss_cold.
     - Blocks output_offset_sigma and mc_band_edge
     - OTA sinks, tails and input groups sized for matching (9.7 nA at ss_hot by the sensitivity sum).
       The scaler's DC error, the OTA's output window at ss_cold and ss_hot, and node a's total are open.
     - make sensitivity (doc/sensitivity.md), mismatch at ss_hot, ota_gm (floor_error_na)
   * - P-2
     - Found in review of the revised plan: the OTA's sinks took their reference from xal's own V_GS, so at
       ss_cold and at 1.08 V the outputs could not reach vcm - 0.27 V without the sinks leaving saturation.
     - Blocks the calibration ramp's straightness at the corners
     - Each sink is regulated by a PMOS pair against a reference vrs, a vtail-derived current through rppd.
       The low side now reaches vcm - 0.27 V at every corner (floor_error_na 0.6 to 2.1 nA). The high side
       at 1.08 V (153 nA at ss_hot) is open, since xpol drops about 0.26 V.
     - ota_gm (floor_error_na, rout_mohm), all four corners and the ff_hot_low crossing
   * - L-7
     - Found in review of the first landing: the thd bench took whatever band edge its code gave and passed
       at ss_hot on a filter with its edge at -32%.
     - thd reads green on a filter that does not filter
     - thd prints the band edge and the 12 kHz attenuation at its code and fails outside +-5%.
     - thd, all four corners
   * - L-8
     - Found in review of the first landing: straight-line interpolation on 40 points a decade reads an exact
       0.5 dB Chebyshev edge 0.5% low.
     - Costs band_edge margin
     - A second sweep of 61 points between the two points around the crossing, and a cubic on the coarse
       sweep where no second sweep is run.
     - tests/test_response.py (exact third-order response on and off the grid, to 0.1% and 0.02%)
   * - L-10
     - Found in review of the first landing: ceq_error_pct compared Ceq, which holds the damping capacitor,
       with 8*Cb alone.
     - Flatters the multiplier by 3.7%
     - ceq_error_pct is Ceq less what Cd adds at 3 kHz against 8*Cb; ceq_design_error_pct compares Ceq with
       the ladder's value.
     - scaler_ac, all four corners; tests/test_ceq.py
   * - B-4
     - Found when the whole filter's operating point failed at ss_cold: after calibration the comparator's
       gates, threshold plates and divider sat between off switches, and its SR latch was bistable at DC.
     - Blocks every whole-filter row at ss_cold
     - The comparator samples whenever calibration is idle (port idle, driven from cal_off) and its latch
       reset is held while idle. The schematic then converges at every corner. With the extracted scaler_c1
       the operating point at ss_cold fails again, at the layout's resistor-segment nodes, which is open.
     - code_sweep and inplace at ss_cold; comparator, all four corners
   * - B-5
     - Found when the revised servo was first calibrated: from a supply ramp at 0 V the revised scaler sat
       with hr at 0.34 V against 0.81 V at its operating point, so node a ramped about 20 times too fast and
       calibration landed at -40.7% at ss_hot. It was a relaxation oscillation of a servo that was unstable at
       its operating point (0 dB at 100 kHz with -259 deg). Every small-signal bench started from the
       operating point and passed.
     - Blocks band_edge at every corner
     - xpst and xnm at an eighth of the current so the servo crosses over below the replica's 18 kHz pole
       (67 deg at tt, 55 deg at ss_cold), and its 21.6 pF on vss behind 250 kOhm so vsx starts at 0 V. The
       three scalers in the filter reach their operating point within 0.005 mV 250 us after the ramp at tt,
       ff_hot and ss_hot.
     - scaler_powerup (own row), calibrated, all four corners
   * - B-6
     - Found in the calibrated run's waveform at tt: from the power-up, the earlier cell's level-shift servo ran
       in a 42 kHz limit cycle (hr 0.64 to 1.04 V) that outlasted calibration, and node a's common mode swung
       by +-27 mV with it, while from the operating point the filter sat still.
     - Blocks strobe_common_mode and band_edge, and put a tone on node a's common mode in operation
     - The stable servo of B-5 replaces it. The strobe common mode at tt fell from 25.2 to 1.2 mV.
     - scaler_powerup (own row), calibrated (strobe_common_mode), all four corners
   * - D-1
     - Found on the drawn scaler_c1: its wiring moves the scaler's phase, so the integrator excess phase rises
       above 0.1 deg (0.142 deg at tt on the final cell), and the first floorplan, one long row, took more
       area than the 338.7 pF of plain cap_cmim it stands in for. On the final cell the servo also reaches
       its operating point far later after the power-up ramp than on the schematic.
     - Blocks integrator_phase and the power-up on the drawn cell, and the scaler's reason to exist on area
     - Bands between two resistor columns with each half's follower nodes on matched, spaced tracks (219,037
       um2 and 0.118 deg at tt before the servo's last change). With the stable servo's two 384 um devices and
       21.6 pF the cell is 386,262 um2. The mirror-1 bypass retuned on the extracted netlist, the servo's slew
       on the drawn cell and 48 um devices on a divided vbn are open, so the models configuration still
       simulates the schematic.
     - inplace, scaler_ac and scaler_powerup on the extracted scaler_c1 (scratch configuration with its layout
       key), tt; signoff/scaler_c1.toml (DRC, LVS, scaler_c1_area); make layout-check (LU.b and wide-metal
       spacing, tests/test_kit_rules.py)
   * - D-2
     - With the drawn scaler_c1 in the filter, calibration at ss_cold ends outside the +-5% band-edge limit
       and nodes a and c oscillate in common mode.
     - Blocks band_edge and cmfb_phase_margin on the drawn cell
     - Open.
     - No CI run; signoff/pending (scaler-extracted)
