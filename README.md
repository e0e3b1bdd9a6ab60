# nano-scaler

nano-scaler is a fully differential third-order gm-C low-pass filter for the zero-IF baseband of a narrowband
sub-GHz receiver, on IHP SG13G2 sg13_lv devices at 1.2 V. Its response is a 0.5 dB-ripple Chebyshev with the
-0.5 dB band edge at 3 kHz. The ladder capacitors are flipped-voltage-follower symmetrical floating impedance
scalers (FVF-SFIS): each is a small cap_cmim base capacitor multiplied by eight through a chain of three current
mirrors. At power-up a calibration (StrongARM comparator and a SystemVerilog successive approximation) trims
the gm of every OTA through a 5-bit DAC so that the band edge holds over process, supply and temperature.

```
 inp/inn -TG-> Gin (2 units) -->(a)--> Gab -->(b)--> Gbc -->(c)--> outp/outn
               refp/refn -TG-> Gaa -+^       |  ^          | Gcc -+
                                    +-- Gba <-+  +-- Gcb <--+
   node a: SC1 (338.7 pF) + CMFB   node b: SC2 (232.7 pF) + CMFB   node c: SC1 (338.7 pF) + CMFB
   bias + 5-bit DAC --> vtune of all 8 OTAs      comparator (a against 400 mV) --> cal_sar --> code, done
```

## Results

All figures come from the schematic (no layout is drawn yet). The tt column comes from one-corner runs on
this commit (`signoff sim signoff/nano_scaler.toml BENCH --corner tt`); the worst-corner column comes from the
last full `signoff run signoff/nano_scaler.toml` (the run that CI makes), except where a row names its own
run. Rows not met are listed with their reasons in signoff/pending.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Band edge after calibration (tt) | within +-5% | +2.41% (code 17 in both passes) | | met |
| Band edge after calibration, every corner | within +-5% | +2.41% | -67.4% at ff_hot, no figure at ss_cold | missed |
| Untrimmed band edge (code 16), reported | | 2995 Hz | 1137 Hz at ss_hot (scratch AC run) | |
| Passband ripple | at most 1 dB | 0.51 dB | no figure at ss_cold | open |
| Attenuation at 12 kHz | at least 30 dB | 38.2 dB | no figure at ss_cold | open |
| THD, 50 mV peak differential at 1 kHz | at most 1.5% | 0.24% (code 16 by AC search) | no figure at ss_cold | open |
| Supply current, calibration idle | at most 150 uA | 117.1 uA | (tt only) | met |
| OTA gm at code 0 against code 16 | at most -40% | -46.5% | -40.0% at ff_hot | met |
| OTA gm at code 31 against code 16 | at least +40% | +42.2% | -46.9% at ss_hot, +17.7% at ff_hot | missed |
| CMFB loop phase margin | at least 45 deg | 77.1 deg | 72.5 deg at ff_hot | met |
| FVF loop phase margin (bias cell) | at least 45 deg | 49.9 deg | not run at the corners on the bias cell yet | open |
| Bias start-up, worse of 10 us and 10 ms ramps | at most 100 us | 11.8 us | dead at ss_cold | missed |
| Scaler 1-degree band, low end (bias cell) | at most 300 Hz | 162 Hz | no figure at ss_cold, ff_hot, ss_hot | open |
| Scaler 1-degree band, high end (bias cell) | at least 20 kHz | 34.6 kHz | as above | open |
| Scaler Ceq against 8*Cb | within +-15% | +2.4% | as above | open |
| Output offset sigma, 20 samples at ss_hot | below 10 mV | | 239 mV (19 of 20 samples) | missed |
| Input-referred noise, 100 Hz to 3 kHz (stretch, estimate from .noise) | at most 100 uVrms | 236 uVrms | 279 uVrms at ss_hot | missed |
| Model band edge, calibration replay, logic bench, reset test, flow | | | | not built yet |

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. Every figure that is not met yet,
and every part not built yet, is listed with its reason in [signoff/pending](signoff/pending), which CI prints.

## Getting started

```
make run     # the whole filter at tt: power-up calibration, its code and the band edge
make test    # unit tests of the measurement tools and the logic in d_cosim
```

`make run` takes about 18 minutes and prints the simulated time as it goes. It ends with exit code 0 when
every row it reads is met, 1 when a row is missed (the figure and its limit are printed) and 2 when the run
itself failed (the logs are named).

CI (`.ci/run`) installs what it needs, builds the d_cosim library, runs `make test` and then
`signoff run` on each configuration in signoff/.

Two more targets run outside CI. `make crossings` runs each block's shortest bench once where the ranges
cross (slow and cold, fast and hot at 1.08 V, passives skewed against the transistors) and rewrites
[doc/crossings.md](doc/crossings.md). `make sensitivity` steps every gate of the OTA and of scaler_c1 by 1 mV
and rewrites the offset budget in [doc/sensitivity.md](doc/sensitivity.md).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the specification's limits. It must be on PATH. |
| ngspice 45 with XSPICE d_cosim | every simulation; the calibration logic runs in it through Verilator |
| Verilator | builds cal_sar into the d_cosim library (`make cosim`) |
| IHP SG13G2 PDK in `$PDK_ROOT` | device models and the sg13g2 standard cells that drive the calibration controls |
| Python 3 with numpy and pytest | bench scripts, measurement tools and their tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; filter.spice and nano_scaler.spice connect them |
| rtl/ | cal_sar.sv, the calibration sequencer, and its d_cosim wrapper |
| benches/ | ngspice decks and the command benches of the whole filter |
| tools/ | measurements (Ceq, band edge, THD), the sensitivity run, the bench runner of `make run` and the d_cosim build |
| crossings/ | the configuration and script of `make crossings` |
| tests/ | unit tests; tests/cases holds the inputs the project writes, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table, the crossings and sensitivity tables |
