#!/usr/bin/env python3
"""Power-up calibration of the whole filter with cal_sar in d_cosim, then AC at the code it chose and at mid code."""

import sys

import filterbench as fb

CLOCK_US = 2.0
RAMP_US = 50.0
SETTLE, RESET, INTEGRATE = 64, 10, 167
TRIALS = 10
AFTER_DONE_US = 1000.0

# d_cosim output vector, MSB first
OUTPUTS = ["code4", "code3", "code2", "code1", "code0", "done", "cal", "pol", "rst_int", "samp", "strobe",
           "pass1_4", "pass1_3", "pass1_2", "pass1_1", "pass1_0", "pass2_4", "pass2_3", "pass2_2", "pass2_1", "pass2_0"]
DRIVEN = {"code4", "code3", "code2", "code1", "code0", "cal", "pol", "rst_int", "samp", "strobe"}


def logic():
    """cal_sar in d_cosim, fed by the bench clock and rst_n through real edges, driving nano_scaler's logic pins."""
    lines = [
        "* bench clock 500 kHz and rst_n, released at the end of the supply ramp. Both drive only the",
        "* logic's bridge, which has no input capacitance, so no capacitor is hung on them: 20 fF behind",
        "* 1 kOhm made a 20 ps time constant that cut the step to femtoseconds at every clock edge and",
        "* doubled the run's length, and it changes nothing that the analog blocks see.",
        f"vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_US / 2}u 10n 10n {CLOCK_US / 2 - 0.01}u {CLOCK_US}u)",
        "rclk clk_src clk 1k",
        f"vrstn rstn_src 0 pwl(0 0 {RAMP_US}u 0 {RAMP_US + 0.01}u {{vdd}})",
        "rrstn rstn_src rst_n 1k",
        "",
        "* logic: thresholds at half the nominal supply, 10 ns edges, no delay beyond the gates'",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10n t_fall=10n)",
        f'.model sar d_cosim(simulation="{fb.COSIM}" delay=1n)',
        "aclk [clk rst_n cmp] [clk_d rstn_d cmp_d] to_logic",
        f"asar [clk_d rstn_d cmp_d] [{' '.join(name + '_d' for name in OUTPUTS)}] sar",
        f"aout [{' '.join(name + '_d' for name in OUTPUTS)}] [{' '.join(name + '_l' for name in OUTPUTS)}] to_analog",
    ]
    for name in sorted(DRIVEN):
        lines.append(f"r{name} {name}_l {name} 2k")
    return "\n".join(lines)


def transient_deck(stop_us):
    saved = ["v(xdut.ap)", "v(xdut.an)", "v(xdut.xfilter.bp)", "v(xdut.xfilter.bn)", "v(outp)", "v(outn)", "v(vcm)",
             "v(xdut.xfilter.xsca.srca)", "v(xdut.xfilter.xsca.srcb)",
             "v(rst_int_l)", "v(strobe_l)", "v(done_l)", "v(cal_l)", "v(pol_l)",
             *(f"v({name}_l)" for name in OUTPUTS if name.startswith(("code", "pass")))]
    return "\n".join([
        fb.head("* calibrated: power-up calibration of nano-scaler"),
        fb.supply(RAMP_US),
        fb.references(),
        fb.differential_input(),
        logic(),
        fb.instance(),
        "cload_p outp 0 1p",
        "cload_n outn 0 1p",
        f".save {' '.join(saved)}",
        "* uic: every node starts at 0 V with the supply, as at power-up",
        ".control",
        "set wr_singlescale",
        *progress_steps(stop_us),
        f"wrdata calibration.txt {' '.join(saved)}",
        ".endc",
    ]), saved


def progress_steps(stop_us, steps=20):
    """The transient in pauses of a twentieth, each echoing the simulated time into the log, so that
    tools/run_bench.py can show the run's progress. ngspice's own progress line is muted by signoff's init."""
    marks = [stop_us * step / steps for step in range(1, steps)]
    lines = [f"stop when time gt {marks[0]:.6g}u", f"tran 0.5u {stop_us}u 0 1u uic"]
    for k, at_us in enumerate(marks):
        lines += [f"echo \"progress: simulated {at_us:.6g} of {stop_us:.6g} us\"", "delete all"]
        if k + 1 < len(marks):
            lines.append(f"stop when time gt {marks[k + 1]:.6g}u")
        lines.append("resume")
    return lines


def level(value, supply):
    return 1 if value > supply / 2 else 0


def edges(times, values, supply, rising=True):
    found = []
    for k in range(1, len(values)):
        before, after = level(values[k - 1], supply), level(values[k], supply)
        if (before, after) == ((0, 1) if rising else (1, 0)):
            found.append(k)
    return found


def word(row, column, prefix, supply):
    return sum(level(row[column[f"{prefix}{bit}"]], supply) << bit for bit in range(5))


def main():
    # ngspice goes on without a d_cosim library it cannot load, and the run then ends in "done never rose"
    if not fb.COSIM.is_file():
        print(f"calibrated: no logic library {fb.COSIM}; build it with make cosim", file=sys.stderr)
        return 1
    supply = fb.vdd()
    stop_us = RAMP_US + CLOCK_US * (SETTLE + TRIALS * (RESET + INTEGRATE + 2) + 8) + AFTER_DONE_US
    deck, saved = transient_deck(stop_us)
    fb.run("calibration", deck, minutes=40)
    rows = fb.wrdata_rows(fb.folder() / "calibration.txt")
    column = {name[2:-1].split(".")[-1].removesuffix("_l"): k + 1 for k, name in enumerate(saved)}
    times = [row[0] for row in rows]

    def series(name):
        return [row[column[name]] for row in rows]

    figures = {}
    done_edges = edges(times, series("done"), supply)
    figures["done"] = level(rows[-1][column["done"]], supply)
    if not done_edges:
        print("calibrated: done never rose", file=sys.stderr)
        print("done = 0")
        return 1
    done_at = done_edges[0]
    figures["cal_time_us"] = times[done_at] * 1e6
    code = word(rows[-1], column, "code", supply)
    figures["code"] = code
    figures["code_pass1"] = word(rows[-1], column, "pass1_", supply)
    figures["code_pass2"] = word(rows[-1], column, "pass2_", supply)

    # common mode of node a at each strobe, against vcm
    strobes = edges(times, series("strobe"), supply)
    figures["strobes"] = len(strobes)
    worst = 0.0
    for number, k in enumerate(strobes, 1):
        row = rows[k]
        offset = 1e3 * ((row[column["ap"]] + row[column["an"]]) / 2 - row[column["vcm"]])
        figures[f"strobe{number}_cm_mv"] = offset
        worst = max(worst, abs(offset))
    figures["strobe_cm_worst_mv"] = worst

    # node a at the end of each trial's reset
    releases = [k for k in edges(times, series("rst_int"), supply, rising=False) if k < done_at]
    worst = 0.0
    for number, k in enumerate(releases, 1):
        row = rows[k - 1]
        value = 1e3 * (row[column["ap"]] - row[column["an"]])
        figures[f"reset{number}_a_mv"] = value
        figures[f"reset{number}_cb_mv"] = 1e3 * (row[column["srca"]] - row[column["srcb"]])
        worst = max(worst, abs(value))
    figures["reset_a_worst_mv"] = worst

    # nodes b and c back at rest a millisecond after done
    target = times[done_at] + AFTER_DONE_US * 1e-6 * 0.98
    row = rows[min(range(len(times)), key=lambda k: abs(times[k] - target))]
    figures["b_after_done_mv"] = 1e3 * (row[column["bp"]] - row[column["bn"]])
    figures["c_after_done_mv"] = 1e3 * (row[column["outp"]] - row[column["outn"]])
    figures["b_cm_after_done_mv"] = 1e3 * ((row[column["bp"]] + row[column["bn"]]) / 2 - row[column["vcm"]])
    figures["c_cm_after_done_mv"] = 1e3 * ((row[column["outp"]] + row[column["outn"]]) / 2 - row[column["vcm"]])

    trimmed = fb.ac_figures("ac_code", code)
    untrimmed = fb.ac_figures("ac_mid", 16)
    figures["band_edge_hz"] = trimmed["band_edge_hz"]
    figures["band_edge_error_pct"] = trimmed["band_edge_error_pct"]
    figures["ripple_db"] = trimmed["ripple_db"]
    figures["attenuation_12k_db"] = trimmed["attenuation_12k_db"]
    figures["dc_gain_db"] = trimmed["dc_gain_db"]
    figures["untrimmed_band_edge_hz"] = untrimmed["band_edge_hz"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    fb.guard("calibrated", main)
