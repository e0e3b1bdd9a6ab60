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

All figures come from the schematic, from the CI run (`.ci/run`, `signoff run signoff/nano_scaler.toml`) on
commit 4237b72, whose cells are those of this commit. scaler_c1 is drawn and passes DRC and LVS
(signoff/scaler_c1.toml), but the filter's rows still simulate its schematic. The figures of the extracted
cell, where they are known, are in signoff/pending and doc/design_notes.md. Rows not met are listed with their
reasons in signoff/pending.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Band edge after calibration (tt) | within +-5% | -2.18% (code 16 in both passes) | | met |
| Band edge after calibration, every corner | within +-5% | -2.18% | -8.13% at ss_hot (code 20); ff_hot -5.70%, ss_cold +4.19% | missed |
| Untrimmed band edge (code 16), reported | | 2935 Hz | 2326 Hz at ss_cold, 3715 Hz at ff_hot | |
| Passband ripple | at most 1 dB | 0.51 dB | 0.51 dB at tt | met |
| Attenuation at 12 kHz | at least 30 dB | 39.4 dB | 37.9 dB at ss_cold | met |
| THD, 50 mV peak differential at 1 kHz | at most 1.5% | 0.35% (code 17) | 0.89% at ss_hot, no figure at ss_cold | open |
| Supply current, calibration idle | at most 150 uA | 134.4 uA | (tt only) | met |
| OTA gm at code 0 against code 16 | at most -40% | -47.8% | -47.4% at ff_hot | met |
| OTA gm at code 31 against code 16 | at least +40% | +46.7% | +46.4% at ff_hot | met |
| CMFB loop phase margin | at least 45 deg | 62.5 deg | 59.7 deg at ff_hot | met |
| FVF loop phase margin (bias cell) | at least 45 deg | 53.8 deg | 50.9 deg at ss_hot | met |
| Bias start-up, worse of 10 us and 10 ms ramps | at most 100 us | 25.2 us | 26.6 us at ff_hot | met |
| Scaler 1-degree band, low end | at most 300 Hz | 111 Hz | no figure at ss_cold, ff_hot, ss_hot (offset runs) | open |
| Scaler 1-degree band, high end | at least 20 kHz | 46.0 kHz | as above | open |
| Scaler multiplier (Ceq less Cd) against 8*Cb | within +-15% | +0.98% | as above | open |
| Output offset sigma, 20 samples at ss_hot | below 10 mV | | 24.1 mV | missed |
| Input-referred noise, 100 Hz to 3 kHz (stretch) | at most 100 uVrms | 287 uVrms | 343 uVrms at ss_hot | missed |
| Own: follower loop gain at 3 kHz | at least 30 dB | 33.1 dB | 29.2 dB at ff_hot | missed |
| Own: worst scaler device saturation margin | at least 50 mV | 22.2 mV | -6.0 mV at ff_hot | missed |
| Own: band edge reversals against code | none | 0 | 0 | met |
| Own: integrator excess phase at 3 kHz | at most 0.1 deg | 0.068 deg | 0.091 deg at ff_hot | met |
| Own: ladder model of the parts in place against AC | at most 0.5% | 0.19% | 0.42% at ss_hot | met |
| Own: node a common mode at the strobe | at most 5 mV | 25.2 mV | 86.0 mV at ss_hot | missed |
| Own: OTA output resistance | at least 125 MOhm | 1062 MOhm | 529 MOhm at ss_hot | met |
| Own: drawn scaler_c1 area (signoff/scaler_c1.toml) | below 225,500 um2 | 291,512 um2 (layout) | | missed |
| Model band edge, calibration replay, logic bench, reset test, flow | | | | not built yet |

CI took 32.4 minutes on 8 cores (166 CPU-minutes, commit 4237b72). The calibrated bench took 20 to 31
minutes a corner in that run. A run held to 2 cores was not made; 166 CPU-minutes put it at 83 minutes or
more, near the 90-minute limit.

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. Every figure that is not met yet,
and every part not built yet, is listed with its reason in [signoff/pending](signoff/pending), which CI prints.

## Getting started

```
make run     # the whole filter at tt: power-up calibration, its code and the band edge
make test    # unit tests of the measurement tools and the logic in d_cosim
```

`make run` takes about 25 minutes and prints the simulated time as it goes. It ends with exit code 0 when
every row it reads is met, 1 when a row is missed (the figure and its limit are printed) and 2 when the run
itself failed (the logs are named).

CI (`.ci/run`) installs what it needs, builds the d_cosim library, runs `make test`, draws scaler_c1 and
checks its two kit rules, and then runs `signoff run` on each configuration in signoff/.

`make layout` draws scaler_c1 in Magic from the kit's device generators (layout/scaler_c1.tcl reads every
size from cells/scaler_c1.spice) and writes build/layout/scaler_c1.gds. `make layout-check` runs the own
checks of the kit's latch-up tie rule (LU.b) and wide-metal spacing rules on it, and `make layout-plot`
redraws [doc/scaler_c1_layout.png](doc/scaler_c1_layout.png). signoff/scaler_c1.toml holds the drawn cell
to DRC, LVS and its own rows.

The calibration logic has its own targets, which sign-off also runs: `make logic-reset` is the reset test of
cal_sar in Icarus, and `make flow` takes cal_sar through the stock ORFS flow on sg13g2_stdcell and the kit's
DRC deck and prints the slack at the slow and fast corners (about 4 minutes). `make model` compiles the
real-number model of the filter (model/), whose parameters benches/model.py measures at each corner.

`make datasheet` rewrites [doc/datasheet.md](doc/datasheet.md) and its plots from the last sign-off run in
build/signoff/nano_scaler (tools/datasheet.py, with the template doc/datasheet.md.in).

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
| matplotlib | the datasheet's plots (`make datasheet`) |
| Icarus Verilog (iverilog, vvp) | the reset test and the logic bench of cal_sar, and the real-number model |
| OpenROAD-flow-scripts in `$FLOW_HOME` (OpenROAD, Yosys with read_slang) and KLayout | the flow of cal_sar and the kit's DRC deck on its layout (`make flow`) |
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
| model/ | the real-number SystemVerilog model of the filter, one block a file |
| flow/ | the ORFS configuration, constraints, run script and timing script of cal_sar |
| tests/ | unit tests; tests/cases holds the inputs the project writes, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review table, the crossings and sensitivity tables |
