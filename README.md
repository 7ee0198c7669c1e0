# plucol

plucol is one column readout channel for a CMOS image sensor on SKY130. A 3T pixel drives a column
line, and a switched-capacitor amplifier with a 400 fF input capacitor and a 100 fF feedback
capacitor takes the difference between the pixel's signal and reset levels (delta double sampling).
The OTA offset is stored on the capacitors during the reset phase, so the held output is
VREF - 4 (Vrst - Vsig) with no offset term to first order. A second feedback capacitor of 150 fF
gives a low gain of 1.6, and a dual mode reads one exposure in both gains in the same row. A test
mode switches the column to two bench levels, so that a production tester can read each column's
gain and offset in each gain without light. A SystemVerilog sequencer runs the row timing.

```
 bench PD - plucol_pixel -+- col (1.5 pF) -+- Cin 400f -+--------------+
                          |                |            | S1 (p1e)     |
      plucol_colload (sink, load)          |       +----+--+          |
                          |                |   sum |- OTA  +-- out ---+-- 2 pF ADC
             plucol_inject (vtlo/vthi)     |  vref |+      |    |
                                           |       +-------+    |
                                           |   Cf 100f: p1 -> vref, p2 -> out
                                           |   Cf2 150f: p1l -> vref, p2l -> out
 ibias - plucol_bias - vbn vbnc vbp vbpc - en
 clk, en, test, mode[1:0] - plucol_seq (SystemVerilog) - sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The review of the plan and the bench for
each finding are in [doc/design_review.rst](doc/design_review.rst), and the failures met during
design in [doc/design_notes.rst](doc/design_notes.rst).

## Results

Every block is drawn in Magic Tcl (`layout/`): the pixel at a 10 um pitch, and the injector,
column load, stage, OTA and bias generator stacked into one column strip, plucol_column, 20.0 um
wide and 555.3 um tall, that abuts its neighbours. Every bench of the channel simulates the
capacitance extractions of the leaves. The reset level is read with the hard reset on, so a pixel
in sunlight reads full scale. In the table, "extracted" marks a figure from a bench on the
extracted leaves, "extracted core" one from the core bench on the extraction of the whole drawn
plucol_core, "extracted strip" one from a bench on the extraction of the whole strip, and "model"
one from the real-number model. The figures come from `signoff run` of `signoff/plucol.toml`,
`signoff/plucol_core.toml` and `signoff/plucol_column.toml`, the runs that `make test` makes, in
the closing run of `.ci/run` on a clean clone. High gain is judged in high-gain rows, low gain in
low-gain rows, and "dual" marks a figure of a dual row.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Gain error (%) | at most 3, and 1 | 0.53 | 0.47 | 0.63 | extracted, testlevel bench |
| Gain error, worst of 30 samples (%) | at most 3, and 1 | 0.68 | | | extracted, testlevel bench |
| Offset sigma at the column input, 30 samples (uV) | at most 100 | 7.2 | | | extracted, testlevel bench |
| Systematic input offset, no mismatch (mV) | | 2.67 | 2.01 | 3.50 | extracted, testlevel bench |
| Settling to 0.1 % of a 0.8 V step into 2 pF (ns) | at most 1000 | 535 | 527 | 580 | extracted, testlevel bench |
| Low gain error against 1.6 (%) | at most 3, and 1 | 0.17 | 0.15 | 0.21 | extracted, testlevel_low bench |
| Low gain error, worst of 30 samples (%) | at most 3, and 1 | 0.27 | | | extracted, testlevel_low bench |
| Low-gain offset sigma at the column input, 30 samples (uV) | at most 100 | 7.9 | | | extracted, testlevel_low bench |
| Low-gain systematic input offset, no mismatch (mV) | | 2.87 | 2.16 | 3.79 | extracted, testlevel_low bench |
| Low-gain settling, 0.8 V step into 2 pF (ns) | at most 1000 | 338 | 360 | 335 | extracted, testlevel_low bench |
| Core gain error (%) | at most 3 | 0.53 | 0.51 | 0.75 | extracted core, core bench |
| Core systematic input offset (mV) | within 5 | 2.75 | 2.07 | 3.65 | extracted core, core bench |
| Core settling (ns) | at most 1000 | 538 | 521 | 589 | extracted core, core bench |
| Core low gain error (%) | at most 3 | 0.17 | 0.14 | 0.20 | extracted core, core_low bench |
| Core low-gain systematic input offset (mV) | within 5 | 2.82 | 2.13 | 3.76 | extracted core, core_low bench |
| Core low-gain settling (ns) | at most 1000 | 335 | 348 | 334 | extracted core, core_low bench |
| Clock coupling onto the summing node (fF) | at most 0.2 | 0.051 | | | extracted core, coupling bench |
| Nonlinearity (% of full scale) | at most 0.5 | 0.003 | 0.004 | 0.003 | extracted, linearity bench |
| Low-gain nonlinearity (% of full scale) | at most 0.5 | 0.005 | 0.004 | 0.002 | extracted, linearity_low bench |
| Read noise at the column input, estimate (uV rms) | at most 250 | 171 | 155 | 191 | extracted, noise bench |
| Low-gain read noise, estimate (uV rms) | at most 250 | 214 | 194 | 239 | extracted, noise bench |
| Dual high-gain read noise, estimate (uV rms) | at most 250 | 204 | 185 | 227 | extracted, noise bench |
| Reset-phase margin, worst of Cf2 open and at vref (degrees) | at least 60 | 85.5 | 86.4 | 85.0 | extracted, stability bench |
| Amplify-phase margin, worst of three output levels (degrees) | at least 60 | 87.9 | 87.4 | 88.1 | extracted, stability bench |
| Low-gain reset-phase margin (degrees) | at least 60 | 85.5 | 86.4 | 85.0 | extracted, stability bench |
| Low-gain amplify-phase margin, worst of three levels (degrees) | at least 60 | 83.1 | 79.3 | 84.0 | extracted, stability bench |
| Power (uW) | at most 270 | 101 | | | extracted, power bench |
| Whole-channel frame, worst of eight rows (% of full scale) | at most 3 | 1.50 | | | extracted, frame bench |
| Offset rows of the frame, spread (mV) | at most 0.4 | 0.0001 | | | extracted, frame bench |
| Whole-channel dark and full-scale rows, worst (% of full scale) | at most 3 | 1.30 | 0.98 | 1.70 | extracted, row bench |
| Dual frame, both outputs of six rows, worst (% of full scale) | at most 3 | 1.55 | | | extracted, frame_dual bench |
| Dual dark and bright rows, both outputs, worst (% of full scale) | at most 3 | 1.55 | 1.07 | 2.21 | extracted, row_dual bench |
| Frame changing mode between and inside test rows, worst row (% of full scale) | at most 3 | 1.50 | | | extracted, mode_change bench |
| Tester gain after a change of mode, worst error (%) | at most 3 | 0.53 | | | extracted, mode_change bench |
| Power-up, tester gain of the first test pair, error (%) | at most 3 | 0.53 | 0.47 | 0.63 | extracted, powerup bench |
| Power-up, first seven rows from the test pair on, worst (% of full scale) | at most 3 | 1.30 | 0.99 | 1.72 | extracted, powerup bench |
| Power-up, first five pixel rows, worst (% of full scale) | at most 3 | 1.30 | 0.99 | 1.72 | extracted, powerup_pixel bench |
| Held output of a row in sunlight, 6 nA and 600 nA (V) | at most 0.41 | 2.0e-5 | 3.0e-5 | 1.7e-5 | extracted, eclipse bench |
| Dark row after a sun row (% of full scale) | at most 3 | 0.64 | 1.00 | 0.64 | extracted, eclipse bench |
| Bias start-up (us) | at most 2 | 0.26 | 0.25 | 0.27 | extracted, wake bench |
| Column step over photodiode step, least | at least 0.75 | 0.857 | 0.823 | 0.876 | extracted, pixel bench |
| Injector column step error (%) | at most 0.1 | 1e-6 | 7e-6 | 3e-6 | extracted, inject bench |
| Strip gain error (%) | at most 3 | 0.53 | 0.46 | 0.63 | extracted strip, column bench |
| Strip settling (ns) | at most 1000 | 536 | 530 | 583 | extracted strip, column bench |
| Strip with the drawn pixel, dark and full-scale rows, worst (% of full scale) | at most 3 | 1.27 | 0.96 | 1.68 | extracted strip, column bench |
| Strip bias start-up (us) | at most 2 | 0.288 | 0.292 | 0.297 | extracted strip, column bench |
| Column sink current at 0.6 V (uA) | 4 to 6 | 4.89 | 5.19 | 4.71 | extracted, sink bench |
| Column sink output resistance (MOhm) | at least 10 | 90 | 196 | 43 | extracted, sink bench |
| Bias start-up alone (us) | at most 2 | 0.070 | 0.068 | 0.066 | extracted, bias_wake bench |
| Sequencer line load a strip, worst line (fF) | at most 12 | 9.94 | 9.93 | 9.95 | extracted strip, lines bench |
| Model gain against the transistors (%) | at most 2 | 0.004 | 0.016 | 0.004 | model against extracted, model bench |
| Model low gain against the transistors (%) | at most 2 | 0.016 | 0.026 | 0.021 | model against extracted, model bench |
| Model output step per injected charge against the transistors (%) | at most 2 | 0.68 | 1.33 | 0.45 | model against extracted, model bench |
| OTA gain over the output span, the model's A (dB) | at least 66 | 78.7 | 79.1 | 75.2 | extracted, model bench |
| Sense node at the reset level (fF) | | 10.92 | 12.39 | 9.39 | extracted, model bench |
| Conversion gain at the photodiode, column and output (uV/e-) | | 14.5, 12.5, 49.9 | 12.8, 10.8, 42.9 | 16.9, 14.8, 58.8 | extracted, model bench |
| Sequencer bench around the model, failures over 46 rows | at most 0 | 0 | | | seqbench bench |
| Sequencer reset test, unknowns and mismatches | at most 0 | 0, 0 | | | seqbench bench |
| TEST synchroniser case, split rows | at most 0 | 0 | | | seqbench bench |
| Mode synchroniser case, rows of a wrong mode or split type | at most 0 | 0 | | | seqbench bench |
| Sequencer routed violations | at most 0 | 0 | | | flow bench |
| Sequencer setup and hold slack, worst of slow and fast (ns) | at least 0 | 3.134, 0.160 | | | flow bench |

The gain rows of 1 % hold each gain to the specification's stretch goal at every corner and in
every mismatch sample; they are project rows and gate CI.

The power-up rows ramp the supply, the references and both bias currents from 0 V in 10 ns with no
operating point, raise en 1 us later, and judge the first test pair and the first pixel rows in high
gain. They are project rows and gate CI.

Every configuration ends SIGNOFF PASS. `signoff run signoff/plucol_column.toml` and `signoff run
signoff/plucol_core.toml` check every leaf, the core, the strip and the two-strip pair, drawn by
scripts with zero DRC errors and an LVS match, and the strip's LEF with its lef check.

The planted faults, each in the configuration whose checks read what it patches:

| Fault | Slip | Caught by |
|---|---|---|
| cin_three_units | two Cin units tied to vss in the stage's schematic and layout | gain row of plucol.toml (25.3 to 25.5 %) |
| fold_source_resistor_short | the resistor that sets vbpc three segments long instead of five, in the bias schematic and layout | model's OTA gain row of plucol.toml (64.5 dB at fast_hot) |
| thi_in_offset_row | thi decoded from the test bit alone, so it rises in offset rows | sequencer bench of plucol.toml (45 failures) |
| reset_released_early | the reset of high and low rows ending at cycle 24 | eclipse row of plucol.toml (the sun rows read 1.23 to 1.91 V) |
| pair_fingers_swapped | two input-pair fingers swapped in the OTA layout | LVS in plucol_core.toml |
| cf2_unit_left_as_dummy | one Cf2 unit tied as a dummy in the stage's schematic and layout | core_gain_low row of plucol_core.toml (24.2 to 24.7 %) |
| reference_mirror_doubled | the bias reference nfet twice as wide, in the schematic alone | LVS in plucol_column.toml |

reference_mirror_doubled moved from plucol.toml to plucol_column.toml. Its patch changes the bias
schematic alone, and every bench of plucol.toml simulates the drawn bias generator, so no figure
there can move; LVS in plucol_column.toml reads that schematic.

The long records run on the model at tt outside CI and were last made by `make ptc columns`; the
datasheet gives both records and the run that made them.

The cells measure 100 um2 (plucol_pixel, 10.0 x 10.0 um), 388 um2 (plucol_inject), 2802 um2
(plucol_colload), 5456 um2 (plucol_sc), 1628 um2 (plucol_ota), 7084 um2 (plucol_core), 832 um2
(plucol_bias) and 11106 um2 (plucol_column, 20.0 x 555.3 um), the `CELL.area_um2` figures of the
strip's run. `make pictures` renders the strip and the pixel into
[doc/plucol_column_layout.png](doc/plucol_column_layout.png) and
[doc/plucol_pixel_layout.png](doc/plucol_pixel_layout.png).

`signoff/pending` holds the later work that is not built yet, the column ADC. `make test` prints
it.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (`iverilog`, `vvp`), xschem, Tcl 8.6 with
  tcltest, and GNU make.
- Magic 8.3 for the layout scripts, and the Netgen and KLayout that `signoff` runs for LVS and DRC.
  `make pictures` needs KLayout's Python module (`$PYTHON_EXE`).
- OpenROAD, Yosys and the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`) for
  the sequencer's flow.
- The SKY130 kit under `PDK_ROOT` (default `/opt/pdk`, with `sky130A`).
- gnuplot from Debian's gnuplot-nox for `make plots`, which CI does not run.

## Use

`make` netlists the schematics, compiles the sequencer and runs the whole-channel frame at typical,
then prints each row's sampled column levels and held output.

`make layout` draws every leaf, plucol_core, the strip plucol_column (with its LEF) and the
two-strip plucol_column_pair into `build/layout/`, each script run by Magic in batch in a folder of
its own. `make crossing` runs the shortest benches at the passives-against-transistors crossings,
outside CI, and `make pictures` redraws the layout pictures.

`make model-params` runs the model bench at typical and writes the model's parameters to
`build/model/tt.params`, which the sequencer's bench and the long records read. The long records run
on the model outside CI: `make ptc` (the photon transfer curve of dual rows in both gains) and
`make columns` (the offsets of 1024 columns in both gains, measured over 2000 dual test-row pairs,
against the temporal read noise). They write `build/model/ptc.txt` and
`build/model/columns.txt`, failures included. `make seqbench` runs the sequencer's Icarus benches
and `make flow` takes the sequencer through the stock OpenROAD flow alone. `make plots` redraws the
datasheet's plots in `doc/plots/` from fresh bench runs and the two records.

`make test` builds everything from source, the layout and the model's parameters included, runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and runs the Tcl
tests, which end with a line `N passed, N failed`. `.ci/run` installs what is missing and calls
`make test`. The closing run on a clean clone with an empty HOME took 8 min 24 s on 8 cores.

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the leaf blocks and the core, and the SPICE strip, pair and top level |
| layout | Magic Tcl scripts of the drawn cells and their shared drawing procedures |
| rtl | the row sequencer and its d_cosim wrapper |
| model | the real-number channel model and its Icarus testbenches |
| flow | the OpenROAD flow configuration and constraints of the sequencer |
| benches | ngspice decks, one a bench, the model bench's decks and the sequencer's self-checking bench |
| scripts | Tcl measurement code, bench post-processing, the model bench, the flow script, plot data and the layout picture |
| signoff | the locked limits, the configurations of the channel, the core and the strip, the crossing configurations, and the pending list |
| tests | Tcl tests with their cases, the sequencer's reset test and synchroniser case, and the planted faults |
| doc | datasheet, design review, design notes, and the plots with their gnuplot scripts |
