#!/usr/bin/env python3
"""THD of the whole filter for 50 mV peak differential at 1 kHz, at the code whose AC band edge is nearest 3 kHz."""

import filterbench as fb
import thd

FREQUENCY = 1000.0
PEAK_MV = 50.0
PERIODS = 4
SETTLE_MS = 1.0
STOP_MS = 8.0


def trim_search():
    """Successive approximation on the AC band edge, as the calibration would do it, then the nearer neighbour."""
    edges, code = {}, 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        edges[trial] = fb.ac_figures(f"trim{trial}", trial)["band_edge_hz"]
        if edges[trial] <= 3000.0:
            code = trial
    if code not in edges:
        edges[code] = fb.ac_figures(f"trim{code}", code)["band_edge_hz"]
    if code < 31:
        above = code + 1
        if above not in edges:
            edges[above] = fb.ac_figures(f"trim{above}", above)["band_edge_hz"]
        if abs(edges[above] - 3000.0) < abs(edges[code] - 3000.0):
            code = above
    return code, edges[code]


def main():
    code, edge = trim_search()
    deck = "\n".join([
        fb.head(f"* thd: 1 kHz sine at code {code}"),
        fb.supply(ramp_us=50),
        fb.references(),
        fb.differential_input(sine_mv=PEAK_MV, frequency=FREQUENCY, delay_ms=SETTLE_MS),
        fb.static_controls(code),
        fb.instance(),
        "cload_p outp 0 1p",
        "cload_n outn 0 1p",
        ".save v(outp) v(outn)",
        ".control",
        f"tran 0.1u {STOP_MS}m 0 2u uic",
        "let out = v(outp) - v(outn)",
        "wrdata output.txt out",
        ".endc",
    ])
    fb.run("sine", deck)
    try:
        distortion, amplitude = thd.thd_percent(*thd.read_waveform(fb.folder() / "output.txt"), FREQUENCY, PERIODS)
    except thd.BadInput as error:
        raise fb.BenchError(str(error)) from None
    print(f"code = {code}")
    print(f"trim_band_edge_hz = {edge:.6g}")
    print(f"thd_pct = {distortion:.6g}")
    print(f"output_peak_mv = {1e3 * amplitude:.6g}")
    return 0


if __name__ == "__main__":
    fb.guard("thd", main)
