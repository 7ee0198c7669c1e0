Design review
=============

The plan was reviewed against the specification before design, and a second reading of the plan
added two cases. A review of the channel as built and of the plan for its layout added cases 9 to
13, and the model and sequencer work added cases 14 and 15. A third review, of the signed-off
channel and of the plan for the column strip, sun protection and the low gain, added cases 16 to
20, and a fourth, of the drawn strip and the plan for the column ADC, added R3, R4 and cases 21 to
25. Each finding below gives the failing
case, its severity, the fix and the bench or run that covers it. Results of entries 1 to 8, R1 and
R2 are from ``signoff run signoff/plucol.toml`` on the schematic (tt, slow_cold and fast_hot) before
the core was drawn, unless the entry names another run. Entries 9 to 15 are from the closing runs of
``signoff/plucol.toml`` and ``signoff/plucol_core.toml``, in which the OTA and the stage are
capacitance extractions, and from the model's records where the entry says so. Entries 16 to 18
are from ``signoff run`` of ``signoff/plucol.toml``, in which every leaf is a capacitance
extraction, and of ``signoff/plucol_column.toml``, which holds the extracted strip. Entries 19, 20 and
R3 to R5 are from ``signoff run`` of all three configurations on the design with the low gain. The
crossing runs are
``signoff sim`` runs outside CI, made once with ``--at`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - A one-row wait after enable put the first valid output at 6.9 us against 5 us.
     - fatal
     - 20-cycle wake count, bias start-up within 2 us.
     - wake bench (startup row), first row of the frame and row benches, which start from en low.
     - Every bias within 1 % in 0.25 to 0.27 us at all corners. The first row after enable shows
       a column step under 2 mV in the dark at every corner and reads 1.188 V at tt, 12 mV under
       VREF from the systematic offset.
   * - 2
     - The injector carried the 5 uA sink, so the column moved 155 to 190 mV instead of 200 mV, and
       the floating column fell 0.26 V in the one-cycle gap.
     - serious
     - LOAD turns the sink off in test rows, lvt switch pair.
     - testlevel bench at every corner, inject bench (injector alone, sink off) at every corner.
     - Gain error 0.24 to 0.35 %. Injector alone at slow_cold: step error under 1e-5 %, column
       (6 pF with the band limit) within 0.2 mV of VTHI 127 ns after THI, and 0.3 mV of droop in
       the gap.
   * - 3
     - A minimum S1 inside the reset loop left 40 to 56 degrees of margin.
     - serious
     - S1 sized for at most 4.7 kOhm with half-size dummies. It is a pfet_01v8 (3.5 kOhm at
       slow_cold) instead of the planned lvt device, whose Vt mismatch doubled the offset spread.
     - stability bench, reset-phase loop broken at the OTA output with S1 and the summing node
       inside; offset row.
     - Reset-phase margin 85.6 degrees (fast_hot) to 87.7 degrees (slow_cold), with the 6 pF
       reset-phase load on out. S1 now opens over about 30 ns without a sum-side dummy: offset
       sigma 4.6 uV over 30 samples at tt, with a systematic 2.3 to 4.0 mV common to every column.
   * - 4
     - At 85 C the output floor reached full scale, so gain collapsed at the span's low end.
     - serious
     - VREF = 1.20 V, span 1.20 to 0.40 V, output devices at most 0.11 V of overdrive at 85 C.
     - linearity bench at every corner, crossing run at ss, 1.62 V, 85 C.
     - Nonlinearity 0.004 to 0.007 % of full scale. The crossing runs are listed below the table.
   * - 5
     - RST_B high while off or in test rows let the photodiode saturate, so the first pixel row
       after enable or after test rows clipped.
     - serious
     - RST_B low while en is low, and pulsed in every row.
     - frame bench, with flood light while off and through the test rows, and pixel rows after
       them.
     - No clipping. The run found a 60 mV false signal in those rows from the select edge, and
       later a smaller one from the reset release, both fixed (see the design notes). Every frame
       row is within 1.64 % of full scale, most of it the systematic offset, and dark rows show
       under 10 mV of column step.
   * - 6
     - The noise budget left out the OTA noise frozen when S1 opens.
     - minor
     - Budget corrected to 190 uV. Noise bench estimates both phases.
     - noise bench at every corner.
     - First 269 to 318 uV, about twice the budget in the frozen OTA noise and the column line.
       After the changes in the design notes 156 uV (slow_cold), 173 uV (tt) and 193 uV
       (fast_hot) against 250 uV.
   * - 7
     - The slew rate was taken from the tail current, not the 15 uA fold current.
     - minor
     - Settling budget redone at 7.0 V/us.
     - settle_ns of the testlevel bench at every corner.
     - 499 ns (tt), 495 ns (slow_cold), 538 ns (fast_hot) against 1000 ns. The OTA slews at about
       5 V/us.
   * - 8
     - The tester's offset formula had the wrong sign.
     - minor
     - offset = (VREF - V0)/gain.
     - testlevel bench, which prints the offset with that sign, and the tester tests of the
       measurement code.
     - Offset +3.03 mV at tt nominal, the systematic part from S1's gate overlap. The tests check
       the sign with a planted +1 mV offset.
   * - R1
     - With the photodiode at vdd, a select no stronger than the follower throttles the column, so a
       50 mV photodiode step near dark moves the column by as little as 8 mV, and the function rows
       cannot see it.
     - serious
     - nfet_01v8_lvt select of W/L 33 times the follower's.
     - pixel bench at every corner (pixel_step row): column step over photodiode step in 50 mV
       steps from the reset level down 0.3 V.
     - The case held: a select of W/L 13 times the follower gave 0.73 near dark. Now 0.850 to 0.888
       at every corner.
   * - R2
     - After an odd number of test rows and some pixel rows, the next test row could be a gain row
       while the tester takes it as the offset row, giving a gain of -4.
     - serious
     - The first test row after enable or after any pixel row is an offset row.
     - Icarus reset test (re-entry after an odd run of test rows, and after a reset during a gain
       row), the self-checking sequencer bench around the model (re-entry after three test rows,
       and en falling inside an offset row), frame bench row 7.
     - The case held for the plan. The sequencer follows the rule: the reset test shows no
       mismatch, and frame rows 3, 5 and 7 read 1.1891 V as offset rows on the extracted core
       (1.1879 V on the schematic), each a systematic offset below VREF. Row 3 follows a lit row,
       row 5 a gain row and row 7 a lit row, and the three differ by 7.7 uV (offset_row_memory row,
       at most 0.4 mV).
   * - 9
     - With plucol_ota and plucol_sc drawn apart and joined in SPICE, the summing-node and output
       wires between them and any clock line beside them are never extracted. About 4 mV of input
       offset per fF of clock-to-sum coupling leaves the row bench at fast_hot 2 mV from its limit.
     - serious
     - plucol_core is drawn as the assembly of both cells with sum and out straight across the gap,
       and judged whole in its analog configuration. Clock-to-sum coupling is held to 0.2 fF.
     - ``signoff run signoff/plucol_core.toml``: DRC and LVS of all three cells, core bench at every
       corner (core_gain, core_offset, core_settling), coupling bench (clock_coupling).
     - Core gain error 0.71 to 1.04 %, systematic input offset 2.10 to 3.65 mV, settling 494 to
       558 ns. Clock coupling onto sum 0.090 fF, almost all of it from p1e_b at S1.
   * - 10
     - The noise post-processing read S1's noise by its schematic instance name, which the
       extraction renumbers, so the estimate would abort or, with a missing value read as zero,
       count S1's noise twice.
     - serious once drawn
     - S1 is found in the simulated netlist as the pfet_01v8 from sum to out with its gate on
       p1e_b, and the estimate fails if there is none.
     - noise bench at every corner on the extracted stage, and the netlist tests (a renumbered
       stage, an absent device, a missing netlist).
     - S1 found on the extraction at every corner, 62 to 81 uV of its own noise. Read noise 156 to
       192 uV.
   * - 11
     - The bench photodiode of 9 um2 gives 7.42 fF at its 1.8 V reset bias and 8.69 fF only near
       1.0 V, which a hard-reset photodiode never reaches. A model that assumes 8.64 fF is 4 to 7 %
       off in conversion gain, and one without the reset noise sqrt(2kT/C) puts the photon transfer
       curve's floor about 4.8 times too low. The gain comparison sees none of this.
     - serious for the model
     - The bench junction is drawn with 10.51 um2, 8.64 fF at 1.8 V. The model bench measures the
       sense node's C(V) and the follower gain in a small-signal pixel run and the conversion gain
       in a charge run at every corner. The model carries C(V) and the reset noise, and is
       compared with the transistors on the output step per injected charge.
     - model bench at every corner (model_charge row, sense_node_ff and cg figures), ``make ptc``.
     - The junction is 8.64 fF at 1.8 V. The sense run reads the whole sense node at 10.20 fF
       (tt), 11.67 fF (slow_cold) and 8.67 fF (fast_hot) at the reset level, rising by 1.0 to
       1.9 fF/V below it. The charge run gives 15.5 uV per electron at the photodiode at tt, and
       the model's output step per charge agrees with the channel within 0.17 % (tt), 0.52 %
       (slow_cold) and 0.16 % (fast_hot). The model's photon transfer curve gives 52.3 uV per
       electron at the output against 53.8 from the charge run (a sense node of 10.63 fF against
       10.20 fF, 4.2 % inside its 9.3 % tolerance), with a floor of 3.3 mV at the output, most of
       it the reset noise.
   * - 12
     - TEST fed the row-type flops through different paths. A change inside the capture window of
       a row's first edge could set gain_next while row_test stayed 0, so the next test row was a
       gain row and the tester computed a gain of -4.
     - minor
     - A two-flop synchroniser (test_meta, test_sync), both cleared by en, and test_sync alone
       decides the row type. TEST must be stable at the edge two cycles before a row starts.
     - Icarus case tests/seq_sync_tb.sv in the seqbench bench (sequencer_sync row), and the flow's
       5 ns bound on test.
     - sync_failures 0 for TEST changing at 13 offsets around the row-start edge and the
       synchroniser's two edges, each row checked cycle by cycle. The same case finds 71 misses
       on the sequencer without the synchroniser. The flow meets the 5 ns bound on test at both
       corners.
   * - 13
     - The R2 entry quoted frame row 7 at 1.2004 V, a figure no longer true.
     - minor
     - The entry quotes the current run, and the frame prints the spread of its offset rows.
     - frame bench at tt (offset_row_memory row).
     - See R2: 1.1891 V in rows 3, 5 and 7, within 7.7 uV of each other.
   * - 14
     - The first model bench took the sense node's capacitance and the follower gain from the charge
       run that the model's step per charge was then compared with, so the comparison could only
       see the amplifier's gain.
     - serious for the model
     - The sense node and follower come from a separate small-signal run of the pixel
       (benches/model/sense.sp), the amplifier from the OTA run and the netlist's capacitors.
     - model bench at every corner (model_charge row).
     - With the separate sense run the comparison moved from 0.08 % to 0.47 % at tt and
       exposed case 15 at fast_hot (30.5 %). After that fix the row holds within 0.52 % at every
       corner.
   * - 15
     - At ff and 85 C the minimum-length reset pfet, gate at vdd, carries 0.4 to 0.6 nA into the
       photodiode once it falls 50 mV below its reset level, so a quarter of a 2.4 nA photocurrent
       and the whole of a weak one are lost.
     - serious
     - Reset pfet L = 0.35, which leaves the junction's own 10 pA.
     - model bench at fast_hot (model_charge row), the sense run's photodiode levels.
     - The model's step per charge came within 0.16 % of the channel's at fast_hot, from
       30.5 %. The sense node reads 8.67 fF in the sense run and 8.75 fF in the charge run at
       fast_hot, against 8.69 fF and 11.74 fF before.

   * - 16
     - A pixel lit through the reset phase droops again after the reset, and the output follows
       the column until the sample at cycle 46. A continuous 6 nA read 1.79 V at tt, above the
       1.20 V dark level, so the sun reads blacker than black.
     - serious
     - RST_B stays low from cycle 15 to cycle 46, so the reset level is read with the hard reset
       on. sel and load stay high for the whole pixel row, and S1 closes at cycle 47.
     - eclipse bench at every corner (eclipse_full_scale and eclipse_next_dark rows), with 6 nA
       and 600 nA through whole rows, and the planted fault reset_released_early.
     - The sun rows hold 31 uV or less at every corner, and the dark row after each reads within
       0.44 to 1.01 % FS of the first dark row. With the reset released at cycle 24 again, the
       sun rows read 1.23 to 1.91 V and the fault is caught at every corner.
   * - 17
     - A bias generator shared by a row of strips must slew about 2 nF of fold-source gates from one
       5 uA branch, about 280 us against a 2 us wake, and LOAD would charge and dump a shared
       cascode gate every row.
     - serious
     - Every strip holds its own bias generator on its own 5 uA reference, the sink is switched at
       the cascode's drain, and every control input enters through a local minimum inverter.
     - column bench on the extracted strip (column_startup row, bias line excursions printed), bias
       start-up alone (drawn_bias_startup row), line capacitance bench (control_line_load row).
     - Start-up 0.29 us or less at every corner. Within a pixel row after a pixel row the bias lines
       move by at most 2.5 mV (vbn), 11.8 mV (vbnc) and 24.8 mV (vdd - vbpc). Where a pixel row
       follows a test row and the sink is switched on, vbnc moves by up to 151 mV at cycle 0 and
       every line is back within 1 % in 0.28 us, long before the signal sample. Each control line
       carries 8.5 to 10.0 fF a strip.
   * - 18
     - A clamp 100 mV under the lowest reset level leaks 0.15 to 0.6 uA in every normal row, so each
       reset level reads 2 to 7 mV high with a spread of 130 to 650 uV that the offset rows cannot
       see.
     - serious
     - No clamp. The reset level is read with the reset on (case 16).
     - offset rows of the frame (offset_row_memory row), the column bench's offset row after a pixel
       row, and the dark rows of the row and frame benches.
     - The frame's three offset rows agree within 0.2 uV at the output, and the column bench's
       offset row after a pixel row reads within 0.6 uV of its first offset row at every corner.
       The dark rows read within 1.02 to 1.81 % FS.
   * - 19
     - With Cf2 on the summing node the read noise reaches about 240 uV in low gain against 250 uV.
     - moderate
     - 50 fF units (8 Cin, 2 Cf, 3 Cf2), and Cf2's plate open before S1 opens in high-gain rows.
     - noise bench at every corner, judged in each mode (read_noise, read_noise_low and
       read_noise_dual rows).
     - The case held: the low gain reads 193.9, 214.3 and 239.1 uV at slow_cold, tt and fast_hot,
       the dual row's high gain 185.0, 203.8 and 226.7 uV, and the high gain keeps 154.6, 170.8
       and 191.0 uV. The dual figure carries 50 to 60 uV of kT/C that stays on the open plate2
       through the high-gain sample, which the plan's estimate did not count.
   * - 20
     - A two-bit mode input can start a row in a mode that was never asked for, or pair an offset
       row of one gain with a gain row of the other.
     - moderate
     - A new mode is taken only when two successive synchronised words agree, and a change of
       mode restarts the offset and gain alternation.
     - Icarus synchroniser case (sequencer_mode_sync row), reset test in each mode, the
       self-checking bench around the model, and the mode_change frame on the extracted leaves.
     - The synchroniser case moves both bits at 18 offsets around the row start and the
       synchroniser's edges, together and apart, over 162 frames, and finds no row of a wrong mode
       or split type. Run once outside CI on copies of the RTL, it finds 53 such rows without the
       agreement and 127 without the restart, where the self-checking bench reads a tester gain of
       -1.59. The mode_change frame changes both bits on
       one edge and the mode after an offset row, and every row reads within 1.50 % FS of its own
       gain, with tester gains within 0.53 %.
   * - R3
     - signoff run of the channel's configuration ended SIGNOFF OPEN, because reference_mirror_doubled,
       a slip in the bias schematic alone, was a listed miss there. No bench of that configuration
       simulates the bias schematic once every leaf is drawn.
     - serious
     - The fault's entry moved to the strip's configuration, whose LVS reads that schematic.
     - signoff run of signoff/plucol.toml and signoff/plucol_column.toml.
     - plucol.toml ends SIGNOFF PASS, and LVS of plucol_bias in plucol_column.toml catches the
       fault (the reference nfet is W 4 in the schematic and W 2 in the layout).
   * - R4
     - x/ held three compiled Icarus programs with an absolute interpreter path.
     - lesser
     - Removed; compiled output stays under build/.
     - the clean-clone run of .ci/run, which builds them.
     - No compiled program is tracked.
   * - R5
     - After a 0 V supply ramp plate2 sat near vdd, so the first fast_hot test pair read 4.30 %.
     - serious
     - plate2 at vref to cycle 10 of high-gain rows.
     - powerup benches, every corner.
     - Worst 0.63 % and 1.72 % FS.
   * - R6
     - The datasheet let an ADC unload out after sampling and gave plate2's dual-row charge as a
       few mV, true in the dark only.
     - lesser
     - Interface, Gain modes and gain-error text.
     - reading the datasheet, no run.
     - Documents only.
   * - 21 to 25
     - The column ADC's readout chain, count window, ramp load, comparator-side noise and offset,
       and dual rows (fourth review).
     - fatal to serious
     - The plan's ADC section as corrected.
     - not built yet: the column ADC stands in signoff/pending.
     - The dual row already takes two row slots with the high-gain sample at cycle 46 and the
       low-gain sample at cycle 94, and strobe marks both, as case 25 asks.

Crossing runs
-------------

These are made once outside CI with ``signoff sim signoff/plucol.toml BENCH --corner C --at ...``
on the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
   * - linearity at slow_cold with temp = 85 (ss, 1.62 V, 85 C)
     - nonlinearity 0.005 %, gain 3.989
   * - linearity at fast_hot with vdd = 1.62 (ff, 1.62 V, 85 C)
     - nonlinearity 0.005 %, gain 3.985
   * - testlevel at ss, 1.62 V, 85 C, no mismatch
     - gain error 0.27 %, offset 2.31 mV, settling 577 ns
   * - testlevel at ff, 1.62 V, 85 C, no mismatch
     - gain error 0.38 %, offset 3.07 mV, settling 538 ns
   * - wake at ss, 1.62 V, 85 C
     - start-up 0.29 us
   * - stability at ss, 1.62 V, 85 C
     - reset-phase margin 86.6 degrees, amplify-phase margin 87.7 degrees or more
   * - noise at ss, 1.62 V, 85 C and at ff, 1.62 V, 85 C
     - read noise 186 uV and 193 uV
   * - row at ff, 1.62 V, 85 C
     - dark row step 1.7 mV, out 1.1944 V, function error 1.54 % and 1.27 %
   * - row at ss, 1.62 V, 85 C
     - dark row step 1.7 mV, out 1.1974 V, function error 1.17 % and 1.50 %
   * - inject at ss, 1.62 V, 85 C
     - step error 9e-6 %, settled to 0.2 mV in 86 ns
   * - pixel at ss, 1.62 V, 85 C and at ff, 1.62 V, 85 C
     - step ratio 0.845 and 0.862 at the least
   * - testlevel, row, stability, noise, wake, linearity, inject and pixel at ss transistors with
       low resistors and capacitors, 1.62 V, -20 C, no mismatch
     - gain error 0.33 %, offset 2.83 mV, settling 460 ns, function error 1.40 and 1.47 %, margins
       86.5 and 87.4 degrees or more, read noise 164 uV, start-up 0.26 us, nonlinearity 0.004 %,
       injector step error 9e-6 %, step ratio 0.850 at the least
   * - the same benches at ff transistors with high resistors and capacitors, 1.98 V, 85 C, no
       mismatch
     - gain error 0.24 %, offset 3.24 mV, settling 568 ns, function error 1.45 and 1.61 %, margins
       86.4 and 87.9 degrees or more, read noise 184 uV, start-up 0.26 us, nonlinearity 0.007 %,
       injector step error 2e-6 %, step ratio 0.876 at the least
   * - the same benches at ss transistors with low resistors and capacitors, 1.62 V, -20 C, on
       the extracted OTA and stage
     - gain error 0.89 %, offset 2.60 mV, settling 467 ns, function error 1.27 and 1.37 %, margins
       86.6 and 87.5 degrees or more, read noise 163 uV, start-up 0.27 us, nonlinearity 0.004 %,
       injector step error 9e-6 %, step ratio 0.850 at the least
   * - the same benches at ff transistors with high resistors and capacitors, 1.98 V, 85 C, on the
       extracted OTA and stage
     - gain error 0.68 %, offset 2.88 mV, settling 573 ns, function error 1.12 and 1.45 %, margins
       86.4 and 88.0 degrees or more, read noise 183 uV, start-up 0.27 us, nonlinearity 0.003 %,
       injector step error 2e-6 %, step ratio 0.876 at the least
   * - testlevel, row, eclipse, stability, noise, wake, linearity, inject and pixel at ss
       transistors with low resistors and capacitors, 1.62 V, -20 C, with every leaf extracted and
       the reset level read with the reset on
     - gain error 0.67 %, offset 2.72 mV, settling 480 ns, function error 0.64 and 1.34 %, sun rows
       29 uV or less and the dark rows after them within 0.67 % FS, margins 86.1 and 87.5 degrees or
       more, read noise 162 uV, start-up 0.25 us, nonlinearity 0.004 %, injector step error 8e-6 %,
       step ratio 0.825 at the least
   * - the same benches at ff transistors with high resistors and capacitors, 1.98 V, 85 C, with
       every leaf extracted
     - gain error 0.50 %, offset 2.96 mV, settling 591 ns, function error 0.89 and 1.44 %, sun rows
       18 uV or less and the dark rows after them within 0.85 % FS, margins 85.9 and 87.9 degrees or
       more, read noise 182 uV, start-up 0.27 us, nonlinearity 0.005 %, injector step error 3e-6 %,
       step ratio 0.876 at the least
   * - testlevel_low, row_dual, linearity_low, stability and noise at both crossings, with every
       leaf extracted and the low gain wired
     - ss, low RC, cold: low gain error 0.20 %, low-gain settling 310 ns, dual rows within
       1.42 % FS, margins 85.5 (reset) and 80.2 degrees (amplify) or more in low gain, read noise
       162, 203 and 193 uV (high, low, dual), low-gain nonlinearity 0.003 %. ff, high RC, hot:
       0.15 %, 382 ns, 1.71 % FS, 85.7 and 83.6 degrees, 182, 228 and 217 uV, 0.007 %.
   * - column, sink and bias_wake on the extracted strip at both crossings
     - ss, low RC, cold: column gain error 0.67 %, settling 482 ns, function error 0.61 and 1.32 %,
       start-up 0.27 us, sink 5.42 uA with 99 MOhm, bias alone 0.063 us. ff, high RC, hot: 0.50 %,
       592 ns, 0.87 and 1.42 %, 0.31 us, 4.46 uA with 81 MOhm, 0.078 us. The offset row after a
       pixel row returns 0.61 pC to vtlo at the first crossing and 3.91 pC at the second.

The passives-against-transistors runs are ``make crossing``, whose configurations
``signoff/crossing/plucol_crossing.toml`` and ``signoff/crossing/plucol_column_crossing.toml`` add
the two corners to ``signoff/plucol.toml`` and ``signoff/plucol_column.toml``. The first two of
these rows are from the schematic as it stood before the core was drawn, with its estimated wire
loads, the next two from the same runs once the OTA and the stage were drawn, the next three
from the design with every leaf drawn and the strip assembled, except the row of the low-gain
benches, which is from the design with the low gain. Every row held at both crossings,
so no project row was added for them.
