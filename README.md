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

RESULTS_TABLE

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. Every figure that is not met yet,
and every part not built yet, is listed with its reason in [signoff/pending](signoff/pending), which CI prints.

## Getting started

```
make run     # the whole filter at tt: power-up calibration, its code and the band edge
make test    # unit tests of the measurement tools and the logic in d_cosim
```

CI (`.ci/run`) installs what it needs, builds the d_cosim library, runs `make test` and then
`signoff run` on each configuration in signoff/.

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
| tools/ | measurements (Ceq, band edge, THD) and the d_cosim build |
| tests/ | unit tests; tests/cases holds the inputs the project writes, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
