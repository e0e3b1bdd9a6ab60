# nano-scaler

nano-scaler is a fully differential third-order gm-C low-pass filter for the zero-IF baseband of a narrowband
sub-GHz receiver, on IHP SG13G2 sg13_lv devices at 1.2 V. Its response is a 0.5 dB-ripple Chebyshev with the
-0.5 dB band edge at 3 kHz. The ladder capacitors are flipped-voltage-follower symmetrical floating impedance
scalers (FVF-SFIS): each is a small cap_cmim base capacitor multiplied by eight through a chain of three current
mirrors. At power-up a calibration (StrongARM comparator and a SystemVerilog successive approximation) trims
the gm of every OTA through a 5-bit DAC so that the band edge holds at the process, supply and temperature of
the last calibration.

```
 inp/inn -TG-> Gin (2 units) -->(a)--> Gab -->(b)--> Gbc -->(c)--> outp/outn
               refp/refn -TG-> Gaa -+^       |  ^          | Gcc -+
                                    +-- Gba <-+  +-- Gcb <--+
   node a: SC1 (338.7 pF) + CMFB   node b: SC2 (232.7 pF) + CMFB   node c: SC1 (338.7 pF) + CMFB
   bias + 5-bit DAC --> vtune of all 8 OTAs      comparator (a against 400 mV) --> cal_sar --> code, done
```

## Results

All figures come from the CI run (`.ci/run`, `signoff run` on each configuration) on commit 299a33d, on the
schematic unless a row says otherwise. scaler_c1 is drawn and passes DRC and LVS (signoff/scaler_c1.toml), but
the filter's rows still simulate its schematic: on the extracted cell its servo reaches its operating point too
late after the power-up ramp (signoff/pending, scaler-extracted). With the drawn scaler_c1 in the filter, the
calibration at ss_cold ends outside the +-5% band-edge limit, and the common mode of nodes a and c oscillates
there. Rows not met are listed with their reasons in signoff/pending. The [datasheet](doc/datasheet.md) gives
every row's typical and worst value from the same run.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Band edge after calibration (tt) | within +-5% | +1.47% (code 18 in both passes) | | met |
| Band edge after calibration, every corner | within +-5% | +1.47% | +0.67% at ss_cold (code 27), -0.24% at ff_hot (10), -0.17% at ss_hot (21) | met on the schematic; fails at ss_cold with the drawn scaler_c1 |
| Untrimmed band edge (code 16), reported | | 2873 Hz | 2265 Hz at ss_cold, 3634 Hz at ff_hot | |
| Passband ripple | at most 1 dB | 0.50 dB | 0.50 dB at ss_hot | met |
| Attenuation at 12 kHz | at least 30 dB | 38.4 dB | 38.4 dB at tt | met |
| THD, 50 mV peak differential at 1 kHz | at most 1.5% | 0.41% (code 17) | 0.64% at ss_cold (code 27) | met |
| Supply current, calibration idle | at most 150 uA | 138.2 uA | (tt only) | met |
| OTA gm at code 0 against code 16 | at most -40% | -46.8% | -46.3% at ff_hot | met |
| OTA gm at code 31 against code 16 | at least +40% | +45.7% | +45.5% at ff_hot | met |
| CMFB loop phase margin | at least 45 deg | 65.0 deg | 61.8 deg at ff_hot | met on the schematic; fails at ss_cold with the drawn scaler_c1 |
| FVF loop phase margin (bias cell) | at least 45 deg | 50.7 deg | 47.8 deg at ss_hot | met |
| Bias start-up, worse of 10 us and 10 ms ramps | at most 100 us | 26.5 us | 26.8 us at ss_cold | met |
| Scaler 1-degree band, low end | at most 300 Hz | 31 Hz | no figure at ss_cold and ss_hot (+-210 mV offset runs); 189 Hz at ff_hot | open |
| Scaler 1-degree band, high end | at least 20 kHz | 39.3 kHz | as above; 56.9 kHz at ff_hot | open |
| Scaler multiplier (Ceq less Cd) against 8*Cb | within +-15% | +2.86% | as above; -7.06% at ff_hot | open |
| Output offset sigma, 20 samples at ss_hot | below 10 mV | | 18.3 mV | missed |
| Band edge with calibration replayed by the model, 20 samples at ss_hot | within +-8% | | -6.28% (sample 3) | met |
| Calibration replay converges, 20 samples at ss_hot | every sample | | 15 of 20 | missed |
| Model band edge against the transistors at the same code | within +-3% | +0.07% | +0.10% at ff_hot | met |
| Input-referred noise, 100 Hz to 3 kHz (stretch) | at most 100 uVrms | 295 uVrms | 328 uVrms at ff_hot | missed |
| Logic bench failed checks (Icarus, RTL) | none | 0 | (no corners) | met |
| Reset test: output bits unknown after reset (Icarus, RTL) | none | 0 | (no corners) | met |
| Routed cal_sar: DRC violations, router and kit deck (routed layout) | none | 0 | (no corners) | met |
| Routed cal_sar: worst setup slack, slow and fast, 5% derate (routed layout) | at least 0 | | 998.17 ns | met |
| Routed cal_sar: worst hold slack, slow and fast, 5% derate (routed layout) | at least 0 | | 0.127 ns | met |
| Own: follower loop gain at 3 kHz | at least 30 dB | 30.5 dB | 29.7 dB at ss_cold | missed |
| Own: worst scaler device saturation margin | at least 50 mV | 55.7 mV | 51.0 mV at ss_cold | met |
| Own: scaler nodes after the power-up ramp against the operating point | at most 5 mV | 0.0004 mV | 0.42 mV at ss_cold | met |
| Own: band edge reversals against code | none | 0 | 0 | met |
| Own: integrator excess phase at 3 kHz | at most 0.1 deg | 0.042 deg | 0.078 deg at ss_cold | met |
| Own: ladder model of the parts in place against AC | at most 0.5% | 0.10% | 0.32% at ff_hot | met |
| Own: node a common mode at the strobe | at most 5 mV | 0.73 mV | 3.98 mV at ss_cold | met |
| Own: OTA output resistance | at least 125 MOhm | 1303 MOhm | 780 MOhm at ss_hot | met |
| Own: the model's calibration at the corner converges | every corner | yes | yes | met |
| Own: drawn scaler_c1 area (signoff/scaler_c1.toml, layout) | below 225,500 um2 | 390,454 um2 | | missed |

Faults: the truncated mean of cal_sar (logic_bench), bit 4 of the DAC drawn with half its units
(model_converged) and a dummy's source left on its device's net in the layout (LVS) are caught. The single-unit
mirror 2 of scaler_c1 is not, because scaler_ceq_error has no figure at ss_cold and ss_hot on the clean design.

CI took 27.4 minutes on 6 cores (`taskset -c 2-7`, commit 299a33d), while a run held to 2 cores (`taskset -c
0,1`) used the other two. The calibrated bench took 19.8 to 20.1 minutes a corner, and the benches used 133
CPU-minutes in all. The run held to 2 cores, on commit 5479050 with the same benches, took 74.5 minutes (spec
68.4 minutes, faults 4.9 minutes). Its verdict failed only on the DAC fault's row name, which 299a33d
corrects. On all 8 cores alone CI took 23.9 minutes (commit 030fb15, green).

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
real-number model of the filter (model/), whose parameters benches/model.py measures at each corner, and
`make model-sweep` replays the model's calibration over 32 steps of node a's DC error on the last sign-off
run's parameters and rewrites [doc/model_sweep.md](doc/model_sweep.md).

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
