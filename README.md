# plucol

plucol is one column readout channel for a CMOS image sensor on SKY130. A 3T pixel drives a column
line, and a switched-capacitor amplifier with a 400 fF input capacitor and a 100 fF feedback
capacitor takes the difference between the pixel's signal and reset levels (delta double sampling).
The OTA offset is stored on both capacitors during the reset phase, so the held output is
VREF - 4 (Vrst - Vsig) with no offset term to first order. A test mode switches the column to two
bench levels, so that a production tester can read each column's gain and offset without light.
A SystemVerilog sequencer runs the row timing.

```
 bench PD - plucol_pixel -+- col (1.5 pF) -+- Cin 400f -+--------------+
                          |                |            | S1 (p1e)     |
      plucol_colload (sink, load)          |       +----+--+          |
                          |                |   sum |- OTA  +-- out ---+-- 2 pF ADC
             plucol_inject (vtlo/vthi)     |  vref |+      |    |
                                           |       +-------+    |
                                           |   Cf 100f: p1 -> vref, p2 -> out
 ibias - plucol_bias - vbn vbnc vbp vbpc - en
 clk, en, test - plucol_seq (SystemVerilog) - sel load rst_b p1e p1 p2 tlo thi
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The review of the plan and the bench for
each finding are in [doc/design_review.rst](doc/design_review.rst), and the failures met during
design in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The OTA and the double sampling stage are drawn in Magic Tcl (`layout/`), and every bench that
uses them simulates their capacitance extractions. The pixel, column load, injector and bias stay
schematic, with estimated wire loads. In the table, "extracted" marks a figure from such a bench,
"extracted core" one from the core bench on the extraction of the whole drawn plucol_core, and
"model" one from the real-number model. The figures come from `signoff run signoff/plucol.toml`
and `signoff run signoff/plucol_core.toml`, the runs that `make test` makes, in the closing run of
`.ci/run` on a clean clone. signoff's own table in `build/signoff/plucol/spec/` marks the channel's
rows "met on the schematic", because the same benches hold the schematic pixel, load, injector and
bias.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Gain error (%) | at most 3 | 0.77 | 0.67 | 0.92 | extracted, testlevel bench |
| Offset sigma at the column input, 30 samples (uV) | at most 100 | 7.6 | | | extracted, testlevel bench |
| Systematic input offset, no mismatch (mV) | | 2.75 | 2.08 | 3.56 | extracted, testlevel bench |
| Settling to 0.1 % of a 0.8 V step into 2 pF (ns) | at most 1000 | 503 | 496 | 551 | extracted, testlevel bench |
| Core gain error (%) | at most 3 | 0.81 | 0.71 | 1.04 | extracted core, core bench |
| Core systematic input offset (mV) | within 5 | 2.80 | 2.10 | 3.65 | extracted core, core bench |
| Core settling (ns) | at most 1000 | 511 | 494 | 558 | extracted core, core bench |
| Clock coupling onto the summing node (fF) | at most 0.2 | 0.090 | | | extracted core, coupling bench |
| Nonlinearity (% of full scale) | at most 0.5 | 0.003 | 0.004 | 0.004 | extracted, linearity bench |
| Read noise at the column input, estimate (uV rms) | at most 250 | 172 | 156 | 192 | extracted, noise bench |
| Reset-phase margin (degrees) | at least 60 | 86.4 | 87.7 | 85.7 | extracted, stability bench |
| Amplify-phase margin, worst of three output levels (degrees) | at least 60 | 87.9 | 87.5 | 88.1 | extracted, stability bench |
| Power (uW) | at most 270 | 105 | | | extracted, power bench |
| Whole-channel frame, worst of eight rows (% of full scale) | at most 3 | 1.80 | | | extracted, frame bench |
| Offset rows of the frame, spread (mV) | at most 0.4 | 0.0077 | | | extracted, frame bench |
| Whole-channel dark and full-scale rows, worst (% of full scale) | at most 3 | 1.51 | 1.43 | 1.79 | extracted, row bench |
| Bias start-up (us) | at most 2 | 0.27 | 0.28 | 0.26 | extracted, wake bench |
| Column step over photodiode step, least | at least 0.75 | 0.866 | 0.850 | 0.876 | schematic, pixel bench |
| Injector column step error (%) | at most 0.1 | 6e-7 | 9e-6 | 2e-6 | schematic, inject bench |
| Model gain against the transistors (%) | at most 2 | 0.018 | 0.011 | 0.018 | model against extracted, model bench |
| Model output step per injected charge against the transistors (%) | at most 2 | 0.17 | 0.52 | 0.16 | model against extracted, model bench |
| OTA gain over the output span, the model's A (dB) | at least 66 | 76.8 | 78.2 | 72.2 | extracted, model bench |
| Sense node at the reset level (fF) | | 10.20 | 11.67 | 8.67 | schematic, model bench |
| Conversion gain at the photodiode, column and output (uV/e-) | | 15.5, 13.5, 53.8 | 13.6, 11.7, 46.4 | 18.3, 16.1, 63.8 | extracted, model bench |
| Sequencer bench around the model, failures | at most 0 | 0 | | | seqbench bench |
| Sequencer reset test, unknowns and mismatches | at most 0 | 0, 0 | | | seqbench bench |
| TEST synchroniser case, split rows | at most 0 | 0 | | | seqbench bench |
| Sequencer routed violations | at most 0 | 0 | | | flow bench |
| Sequencer setup and hold slack, worst of slow and fast (ns) | at least 0 | 3.457, 0.165 | | | flow bench |

The planted faults are each caught: cin_three_units by the gain row (25.7 % at fast_hot),
reference_mirror_doubled by the model's OTA gain row (61.9 dB at fast_hot), thi_in_offset_row by the
sequencer bench (17 failures) and, in the core's configuration, pair_fingers_swapped by LVS.

The long records run on the model at tt outside CI and were last made by `make ptc columns` on the
same design as the closing run. The photon transfer curve's slope gives 52.3 uV per electron at the
output against 53.8 from the charge run, a sense node of 10.63 fF against 10.20 fF, 4.2 % inside
its 9.3 % tolerance. Over 1024 columns the drawn offsets spread by 7.5 uV against 175 uV of
temporal noise in one offset reading, a ratio of 0.043. The datasheet gives both records.

The drawn cells measure 2648 um2 (plucol_ota), 7781 um2 (plucol_sc) and 13904 um2 (plucol_core),
the `CELL.area_um2` figures of the core's run. `make pictures` renders the core into
[doc/plucol_core_layout.png](doc/plucol_core_layout.png).

`signoff/pending` holds no rows: every row of the specification is met. `make test` prints it.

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

`make layout` draws plucol_ota, plucol_sc and plucol_core into `build/layout/`, each script run by
Magic in batch in a folder of its own. `make crossing` runs the shortest benches at the
passives-against-transistors crossings, outside CI, and `make pictures` redraws the layout picture.

`make model-params` runs the model bench at typical and writes the model's parameters to
`build/model/tt.params`, which the sequencer's bench and the long records read. The long records run
on the model outside CI: `make ptc` (the photon transfer curve) and `make columns` (the offsets of
1024 columns against the temporal read noise). They write `build/model/ptc.txt` and
`build/model/columns.txt`, failures included. `make seqbench` runs the sequencer's Icarus benches
and `make flow` takes the sequencer through the stock OpenROAD flow alone. `make plots` redraws the
datasheet's plots in `doc/plots/` from fresh bench runs and the two records.

`make test` builds everything from source, the layout and the model's parameters included, runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and runs the Tcl
tests, which end with a line `N passed, N failed`. `.ci/run` installs what is missing and calls
`make test`. The closing run on a clean clone took 3 min 42 s on 8 cores.

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the leaf blocks and the core, and the SPICE top level |
| layout | Magic Tcl scripts of the drawn cells and their shared drawing procedures |
| rtl | the row sequencer and its d_cosim wrapper |
| model | the real-number channel model and its Icarus testbenches |
| flow | the OpenROAD flow configuration and constraints of the sequencer |
| benches | ngspice decks, one a bench, the model bench's decks and the sequencer's self-checking bench |
| scripts | Tcl measurement code, bench post-processing, the model bench, the flow script, plot data and the layout picture |
| signoff | the locked limits, the configurations of the channel and the core, and the pending list |
| tests | Tcl tests with their cases, the sequencer's reset test and synchroniser case, and the planted faults |
| doc | datasheet, design review, design notes, and the plots with their gnuplot scripts |
