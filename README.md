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

All figures come from the schematic (no layout is drawn yet), from one `signoff run signoff/nano_scaler.toml`
(the run that CI makes) on commit 1650498, whose cells are those of this commit. Rows not met are listed with
their reasons in signoff/pending.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Band edge after calibration (tt) | within +-5% | +0.98% (codes 17 and 16, mean 17) | | met |
| Band edge after calibration, every corner | within +-5% | +0.98% | -8.01% at ss_hot (code 20), no figure at ss_cold | missed |
| Untrimmed band edge (code 16), reported | | 2940 Hz | 2443 Hz at ss_hot, 3699 Hz at ff_hot | |
| Passband ripple | at most 1 dB | 0.52 dB | no figure at ss_cold | open |
| Attenuation at 12 kHz | at least 30 dB | 38.6 dB | no figure at ss_cold | open |
| THD, 50 mV peak differential at 1 kHz | at most 1.5% | 0.36% (code 17) | 0.89% at ss_hot, no figure at ss_cold | open |
| Supply current, calibration idle | at most 150 uA | 129.4 uA | (tt only) | met |
| OTA gm at code 0 against code 16 | at most -40% | -47.8% | -47.4% at ff_hot | met |
| OTA gm at code 31 against code 16 | at least +40% | +46.7% | +46.4% at ff_hot | met |
| CMFB loop phase margin | at least 45 deg | 62.7 deg | 47.7 deg at ff_hot | met |
| FVF loop phase margin (bias cell) | at least 45 deg | 53.8 deg | 50.9 deg at ss_hot | met |
| Bias start-up, worse of 10 us and 10 ms ramps | at most 100 us | 25.2 us | 26.6 us at ff_hot | met |
| Scaler 1-degree band, low end | at most 300 Hz | 111 Hz | no figure at ss_cold, ff_hot, ss_hot (offset runs) | open |
| Scaler 1-degree band, high end | at least 20 kHz | 46.0 kHz | as above | open |
| Scaler multiplier (Ceq less Cd) against 8*Cb | within +-15% | +0.98% | as above | open |
| Output offset sigma, 20 samples at ss_hot | below 10 mV | | 23.2 mV | missed |
| Input-referred noise, 100 Hz to 3 kHz (stretch) | at most 100 uVrms | 287 uVrms | 1042 uVrms at ss_cold | missed |
| Own: follower loop gain at 3 kHz | at least 30 dB | 33.1 dB | 29.2 dB at ff_hot | missed |
| Own: worst scaler device saturation margin | at least 50 mV | 22.2 mV | -6.0 mV at ff_hot | missed |
| Own: band edge reversals against code | none | 0 | no figure at ss_cold | open |
| Own: integrator excess phase at 3 kHz | at most 0.1 deg | 0.094 deg | 0.122 deg at ff_hot | missed |
| Own: ladder model of the parts in place against AC | at most 0.5% | 0.19% | 0.42% at ss_hot, no figure at ss_cold | open |
| Own: node a common mode at the strobe | at most 5 mV | 27.4 mV | 85.5 mV at ss_hot | missed |
| Own: OTA output resistance | at least 125 MOhm | 1108 MOhm | 138 MOhm at ff_hot | met |
| Model band edge, calibration replay, logic bench, reset test, flow | | | | not built yet |

The follower loop gain row was added after that run; its figures are the loop_gain_3k_db that fvf_loop printed
in the same run. The ladder model's figures come from `signoff sim signoff/nano_scaler.toml inplace` at
tt, ff_hot and ss_hot on this commit, after the bench took the project's own band-edge reading.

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

CI (`.ci/run`) installs what it needs, builds the d_cosim library, runs `make test`, draws scaler_c1 and
checks its two kit rules, and then runs `signoff run` on each configuration in signoff/.

`make layout` draws scaler_c1 in Magic from the kit's device generators (layout/scaler_c1.tcl reads every
size from cells/scaler_c1.spice) and writes build/layout/scaler_c1.gds. `make layout-check` runs the own
checks of the kit's latch-up tie rule (LU.b) and wide-metal spacing rules on it, and `make layout-plot`
redraws [doc/scaler_c1_layout.png](doc/scaler_c1_layout.png). signoff/scaler_c1.toml holds the drawn cell
to DRC, LVS and its own rows.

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
| Python 3 with numpy, pytest and klayout | bench scripts, measurement tools, the kit-rule scripts and their tests |
| Magic with the IHP SG13G2 tech files | draws scaler_c1 (`make layout`); signoff runs KLayout's DRC, Magic's extraction and netgen |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; filter.spice and nano_scaler.spice connect them |
| rtl/ | cal_sar.sv, the calibration sequencer, and its d_cosim wrapper |
| benches/ | ngspice decks and the command benches of the whole filter |
| tools/ | measurements (Ceq, band edge, THD), the sensitivity run, the bench runner of `make run`, the d_cosim build and the kit-rule scripts |
| crossings/ | the configuration and script of `make crossings` |
| layout/ | the Magic script that draws scaler_c1, and its GDS fix-up and plot scripts |
| tests/ | unit tests; tests/cases holds the inputs the project writes, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table, the crossings and sensitivity tables |
