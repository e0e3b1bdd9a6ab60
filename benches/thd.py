#!/usr/bin/env python3
"""THD of the whole filter for 50 mV peak differential at 1 kHz, at the code whose AC band edge is nearest 3 kHz."""

import sys

import filterbench as fb
import thd

FREQUENCY = 1000.0
PEAK_MV = 50.0
PERIODS = 4
SETTLE_MS = 1.0
STOP_MS = 8.0
EDGE_LIMIT_PCT = 5.0


def trim_search():
    """Successive approximation on the AC band edge, as the calibration would do it, then the nearer neighbour.
    Returns the code and the band figures at it."""
    found, code = {}, 0

    def at(trial):
        if trial not in found:
            found[trial] = fb.ac_figures(f"trim{trial}", trial)
        return found[trial]["band_edge_hz"]

    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if at(trial) <= 3000.0:
            code = trial
    if code < 31 and abs(at(code + 1) - 3000.0) < abs(at(code) - 3000.0):
        code += 1
    at(code)
    return code, found[code]


def main():
    code, band = trim_search()
    deck = "\n".join([
        fb.head(f"* thd: 1 kHz sine at code {code}"),
        fb.supply(),
        fb.references(),
        fb.differential_input(sine_mv=PEAK_MV, frequency=FREQUENCY, delay_ms=SETTLE_MS),
        fb.static_controls(code),
        fb.instance(),
        "cload_p outp 0 1p",
        "cload_n outn 0 1p",
        ".save v(outp) v(outn)",
        ".control",
        f"tran 0.1u {STOP_MS}m 0 2u",
        "let out = v(outp) - v(outn)",
        "wrdata output.txt out",
        ".endc",
    ])
    # The sine run starts from the operating point at its code. A 50 us supply ramp with uic stopped with
    # 'timestep too small' at ss_cold, and the power-up is the calibrated bench's to show.
    log = fb.run("sine", deck)
    if fb.FALLBACK.search(log):
        raise fb.BenchError("sine: the operating point fell back on ngspice's transient one")
    try:
        distortion, amplitude = thd.thd_percent(*thd.read_waveform(fb.folder() / "output.txt"), FREQUENCY, PERIODS)
    except thd.BadInput as error:
        raise fb.BenchError(str(error)) from None
    print(f"code = {code}")
    print(f"band_edge_hz = {band['band_edge_hz']:.6g}")
    print(f"band_edge_error_pct = {band['band_edge_error_pct']:.6g}")
    print(f"attenuation_12k_db = {band['attenuation_12k_db']:.6g}")
    print(f"thd_pct = {distortion:.6g}")
    print(f"output_peak_mv = {1e3 * amplitude:.6g}")

    # a THD taken where the filter does not filter is no result
    if abs(band["band_edge_error_pct"]) > EDGE_LIMIT_PCT:
        print(f"thd: the band edge at code {code} is {band['band_edge_hz']:.0f} Hz "
              f"({band['band_edge_error_pct']:+.1f}% against 3 kHz, outside +-{EDGE_LIMIT_PCT:g}%), "
              f"so this THD is not taken at a filtering code", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    fb.guard("thd", main)
