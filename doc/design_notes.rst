Design notes
============

Each note is a failure met while the channel was built, with its cause and the fix. Figures are from
schematic simulation unless a note says otherwise.

Pixel
-----

Select throttled the column near the reset level
   A select of W/L 13 times the follower's, on a W/L 2 lvt follower, gave a column step of only 0.73
   of the photodiode step near dark at typical, against 0.87 at mid scale. With the photodiode at
   vdd the select has no more gate drive than the follower, so near dark it sits deep in triode and
   sets the column level. The select is now an nfet_01v8_lvt of W/L 67 (33 times the follower), and
   the pixel bench holds the step ratio to at least 0.75 at every corner (0.85 or more in the first
   run of all corners).

First pixel row after enable or after test rows read a false signal
   The first pixel row after the wake count read a 62 mV column step in the dark (0.95 V out instead
   of 1.20 V), and the first pixel row after three test rows read 59 mV more than the same light gave
   two rows earlier. When the select rises, the follower's source falls by about 0.25 V and couples
   the photodiode down through the follower's gate-source capacitance. In a run of pixel rows the
   preceding select fall cancels it, but after the wake or a test row the photodiode was last reset
   with the select off. The sequencer now holds RST_B low through test rows and at the start of
   the first pixel row after the wake or a test row, and releases it after the select is up. The
   release was at cycle 1 until the column gained its 4.5 pF band limit. The column then was still
   rising at cycle 1 and coupled the photodiode up, so the first dark row read 1.260 V. The release
   is now at cycle 5, and that row read 1.205 V. Such a row integrates from cycle 5.

Reset release left the photodiode above vdd
   At fast_hot the first dark row after enable read a column step of -11 mV (1.244 V out). The
   reset pfet's channel charge, released by a 1 ns edge, lifted the photodiode 41 mV above vdd,
   and at 85 C the photodiode then leaked back towards vdd through the reset pfet during the row,
   so the signal level, read after 0.7 us, stood higher than the reset level, read after 2.1 us.
   The row driver's pull-up was then limited to about 1 uA, and the reset line carries a 34 fF
   MOS capacitor, so rst_b rose in about 40 ns and the channel charge drained to vdd. The
   photodiode then ended within 4 mV of vdd, and that row read 1.2075 V before the systematic
   offset described under the switched-capacitor stage. A weak long-L pull-up did the same but
   its channel charge pulled the line to -0.57 V when it turned on. Once the reset level was read
   with the reset on, the 40 ns edge still left a 20 mV release step at fast_hot, so the pull-up
   is now about 0.15 uA and rst_b rises in about 0.3 us, which leaves about 6 mV.

Bench light overlapped the reset-level read
   The first row bench turned the light on at the reset release (cycle 25), so the column kept falling
   while the reset level was read at cycle 46, and a dark row read -62 mV. This was a bench fault.
   The bench light is now pulsed from cycle 47.5 of one row to cycle 11 of the next, as a flash
   would be, so every reset level is read in the dark.

Bench photodiode was 8.64 fF only near 1 V
   The bench photodiode was the kit's pw2nd diode with the 9 um2 area and 12 um perimeter of a
   3 x 3 um square. Its capacitance falls with reverse bias, from 8.74 fF at 1.0 V to 7.46 fF at
   the 1.8 V reset bias of typical (7.25 fF at 1.98 V), so it matched the specification's 8.64 fF
   only near 1 V, which a hard-reset photodiode never comes near. Every conversion gain read
   from that bench would have been about 16 % high at the photodiode junction alone. The kit
   diode is now given 10.51 um2 of area with the same perimeter, which is 8.64 fF at 1.8 V
   (benches/include/photodiode.inc). The function rows moved by less than 0.1 % of full scale
   (frame bench at tt: worst row 1.80 % against 1.89 % before).

Reset pfet leaked into the photodiode when hot
   At fast_hot the model's output step per injected charge came out 30 % above the whole
   channel's. The small-signal run of the pixel read 8.7 fF on the sense node, while the charge run
   read 11.7 fF. Holding the photodiode 50 mV below its reset level drew 0.40 nA, and 0.62 nA at
   0.3 V below, through the minimum-length reset pfet (W 0.42, L 0.15) with its gate at vdd. At ff
   and 85 C its subthreshold current cancels a quarter of a 2.4 nA photocurrent and would hold a
   weakly lit photodiode at the reset level. With L = 0.35 the current at the same levels is the
   junction's own 10 pA, and the model and the channel agree within 0.16 % at fast_hot.

A pixel lit through the reset phase read dark
   With the reset released at cycle 25, a pixel under continuous light drooped again before the
   ADC sampled at cycle 46, so the reset level fell toward the signal level. At tt 6 nA gave a
   held output of 1.79 V, above the 1.20 V dark level. RST_B now stays low from cycle 15 to cycle
   46, so the reset level is read with the hard reset on, and every light from full scale up reads
   full scale. The eclipse bench lights the pixel through whole rows at 6 nA and 600 nA.

Select edge kicked a floating photodiode
   The first timing with the long reset dropped sel and load at cycle 47, where the photodiode had
   just been released, and raised them again at cycle 0. The select edge of the next row reached
   the floating photodiode through the follower, and a dark row after a dark row carried a 28 mV
   pedestal at tt. sel and load now stay high through all 48 cycles of a pixel row. In an array,
   each pixel's own select edge still falls on its floating photodiode once a frame.

A saturated output's dip stayed on the summing node
   With S1 open across the row boundary, the column's moves at the release and the next select
   reached the summing node through Cin while the OTA sat at its low rail after a sun row, and the
   charge that the saturated OTA could not take back stayed into the next row. p1e now also rises
   at cycle 47, so S1 closes while the photodiode is still held and the OTA is back in unity
   feedback before the column moves.

Full-scale rows fell short of full scale
   With a fixed bench light, the lit rows stepped the column by only 0.13 V at slow_cold and
   0.15 V at tt, because the photodiode's capacitance and the follower's gain change with the
   corner. The bench light now ends at an exposure stop 0.225 V below vdd (a B source in
   benches/include/light.inc), as an exposure control would, and a full-scale row steps the column
   by 0.21 V at every corner.

Release step grew on the drawn pixel
   The first drawn pixel put 0.138 fF of wire between rst_b and pd, most of it where the reset
   gate's riser and via met the rst_b line next to the pd wire. The release edge then lifted the
   photodiode by about 13 mV, and the dark row of the column bench read a column step of -11.2 mV
   against -4.8 mV on the schematic, outside the dark row's 10 mV window. rst_b now runs along the
   bottom edge of the pixel, the reset gate contact sits below the device, and pd leaves the drain
   at the top, so pd crosses only the vdd line. That leaves 0.039 fF and a dark step of -6.4 mV.

Row driver lost its bias in the strip
   When the bias generator moved into the column strip, the row driver's pull-up limiter kept its
   gate on a vbp net that no longer existed, so rst_b never rose and the full-scale row read the
   dark level. The row driver now mirrors its own 0.15 uA row bias current, since an array's row
   driver cannot take its bias from one column.

First full-scale row after test rows fell short
   On the drawn pixel the frame's full-scale row after the test rows stepped the column by only
   0.189 V. That row integrates from cycle 5 alone, and with 1.5 fF more on pd its photodiode
   reached the exposure stop late, leaving the band-limited column too little time. The bench
   lights that row at 16 nA, twice the other full-scale rows, so it reaches the stop earlier.

OTA and bias
------------

Gain misread by the first gain bench
   A 1 MH servo inductor loaded the output with about 6 MOhm at 1 Hz and read 59 dB. A 1e12 H servo
   read at 1 mHz gives the true figure.

Low DC gain with lvt cascodes
   pfet_01v8_lvt cascodes have an intrinsic gain near 23, and fold sources at L = 1 were not
   saturated at 0.2 V of drop, which gave 58 to 61 dB. Standard pfet cascodes (W = 24, L = 0.75), fold
   sources at W = 32, L = 2, NMOS cascodes at W = 8, L = 1 and mirror devices at W = 12, L = 3 give 70 dB
   or more at every corner and at ss, 1.62 V, 85 C.

Bias copies ran 5 to 10 % low
   The plain diode reference sat at 0.76 V of drain against 0.2 V in its copies, which at L = 2 costs
   5 to 10 % of current. The reference is now the unit sink under its own cascode, with the sink gate
   on the cascode drain, so every copy sees the same drain voltage. The column unit carries 5.01 uA.

Start-up device latched the bias
   An nfet from vbp to vbnc, gated from ibias, conducted in normal operation at slow_cold, where vbp
   sits below vbnc, and the operating point latched with ibias at 9 to 14 V. The vbp and vbpc branches
   now use an lvt self-cascode gated from ibias, and the only remaining loop is broken by the forced
   bench current, so no start-up device is needed. The wake bench shows every bias within 1 % in
   0.3 us or less.

Output branch current too high
   Uncascoded sinks in the vbp and vbpc branches carried 7 to 15 % more than the reference and pushed
   the output branch to 6.2 to 7.4 uA, which cost gain at 0.4 V. The lvt self-cascode brings them to
   4.96 to 5.17 uA.

Column load
-----------

Column line noise twice its budget
   The column line gave 151 uV at the input at typical, against 82 uV in the budget. The pixel
   follower, the column sink and the bias reference behind vbn added about equally. Three attempts
   were recorded.

   1. The sink gate samples vbn through a pfet while LOAD is low and holds it through the row, so
      the bias noise is frozen and cancels in the double sampling. The cascode became lvt to lift
      the sink drain to 0.26 V, the sink became W = 3.1, L = 4, and 3 pF of MIM went on the column.
      The noise bench gave 76 uV, but in a transient the held gate jumped 90 mV when LOAD rose,
      because charge left the sink channel as its drain rose from 0 V, and the sink carried 8.7 uA.
   2. A copy of the column cascode took the sink current to vdd while LOAD was low, so the sink
      never stopped, and the hold switch was gated by LOAD itself. The held gate stayed within
      0.3 mV of vbn. The sink became W = 5.35, L = 8 for half the 1/f noise. Column noise was 73 to
      83 uV.
   3. The column MIM became 4.5 pF (6 pF with the line), and both cascodes became nfet_01v8 of
      W = 16, L = 0.5. Column noise was 58 to 74 uV.

Held sink gate floated in every DC analysis
   With LOAD high the held gate of attempts 2 and 3 has no DC path but the leakage of an off pfet,
   so in .op, .dc and .noise its level is set only by the solver's tolerances. Moving one source
   line in the pixel bench changed its lowest step ratio from 0.854 to 0.850. With the 6 pF band
   limit the bias noise that the hold froze is small, so the hold and the dump path were removed
   and the sink gate is on vbn again. The figures no longer depend on the order of the deck, and
   the column part of the read noise is 70 uV (slow_cold), 78 uV (tt) and 88 uV (fast_hot). The
   sink's 360 fF gate on vbn slows the bias start-up from 0.19 us to 0.27 us.

Injector slowed by the column band limit
   With 6 pF on the column the injector settled to 0.2 mV in 535 ns at slow_cold, and the test-mode
   settling reached 714 ns. Its lvt pair was widened to nfet W = 4 and pfet W = 8, under 2 kOhm
   at slow_cold, which brings those back to 127 ns and 500 ns.

Switched-capacitor stage
------------------------

Offset sigma near its limit
   The offset sigma over the 30 fixed-seed samples rose from 63 uV to 102 uV, against 100 uV, when
   five devices left the column load, although a run with five inert devices in their place gave
   64 uV again. The mismatch draws follow the netlist order, so the change only drew a new set of
   samples, and the design itself sat near 100 uV: the charge spread of S1 and its sum-side dummy
   is about Cox A_VT (W L)^0.5 / Cin, near 100 uV at the input. S1's gate now rises through an
   L = 16 pull-up in about 30 ns and the sum-side dummy is gone, so the loop takes S1's channel
   charge while S1 still conducts. The sigma is 4.6 uV. S1's gate overlap leaves a systematic input
   offset of 2.3 to 4.0 mV (9 to 16 mV at the output), common to every column, which raises the
   whole-channel function error to 1.1 to 2.0 % of full scale. A minimum sum-side dummy cut the
   systematic part to 2.2 mV but brought the sigma back to 35 uV, so it was left out.

lvt S1 missed the offset budget
   With S1 as a pfet_01v8_lvt the stage alone gave 157 uV of offset sigma. The kit's Vt mismatch
   constant for that device is 10.9 mV um, not the 5.86 mV um of pfet_01v8, and the sum-side dummy
   adds its own charge mismatch. S1 is now a pfet_01v8 at L = 0.15, 3.5 kOhm at slow_cold, which
   brought the stage alone to 80 uV.

Cf plate switch had a dead zone
   A standard transmission gate from the Cf plate to out measured 300 kOhm near 0.9 V at ss, 1.62 V,
   -20 C, because Vtn + \|Vtp\| with body effect exceeds the supply there. That pole sits near the
   amplify-phase crossover. An lvt pair (nfet W = 2, L = 0.15, pfet W = 4, L = 0.35) brings the worst case
   to 5.6 kOhm.

High gain lost 1.6 % when Cf2 was wired
   The first layout with Cf2 on sum and plate2 read a high gain error of 2.20 % at tt, from
   0.60 %. In high-gain rows plate2 is open, so about 0.9 of whatever it couples to reaches sum
   through Cf2 in series. It saw 1.53 fF to out and 0.98 fF to the Cf plate, where the out line ran
   under a Cf2 unit and the plate lines ran along the Cf2 units. Cf2 now fills the top rows of the
   array behind a row of dummies, out rises beside the array under the vdd strap, the east Cf2 unit
   bridges to its west twin so plate2 has one line, and the switch to out (Mout2) is minimum size
   with no metal1 joins. plate2 now sees about 0.14 fF to out and 0.10 fF to the Cf plate, and the
   high gain error on the core is 0.50 to 0.75 %.

p1e_buf reached sum through the open plate2
   Before plate2's join to Mout2 was shielded, the edge of p1e_buf coupled onto plate2 and from
   there through Cf2 onto sum, which moved the high-gain offset from 2.9 to 2.1 mV. vss metal2 on
   both sides of the join restored it (2.75 mV at tt on the core).

plate2's vref switch leaves its charge on the open plate in dual rows
   In a dual row plate2 leaves vref at cycle 13 and stays open through the high-gain sample, so
   the channel charge of its vref switch stays on it and reaches out through Cf2/Cf. With the
   switch sized as Cf's (pfet W 4, nfet W 1) the schematic's dual high-gain output of a dark row
   sat 7.5 mV below the high-gain row's at tt, and a minimum switch cut that to 2.6 mV of the other
   sign. The W 4 switch was kept, because it leaves less noise on sum in the reset phase. The shift
   is common to every column, the tester reads it in the dual offset, and the dual rows are judged
   with it (function_dual and function_dual_row).

Rows that moved when Cf2 was wired
   Against the closing run of the strip before the low gain, every row still holds. Settling grew
   in every high-gain bench, by 19 ns at tt on the testlevel bench (520 to 539 ns) and by 21 ns at
   fast_hot (559 to 580 ns), with the core and the strip alike. plate2 is open in high-gain rows,
   and Cf2 in series with plate2's 19 fF of strays adds about 17 fF to the summing node, which by
   estimate lowers the feedback factor by 3 % and slows the linear settling by about 16 ns. The
   frame's worst row went from 1.47 to 1.51 % FS (the full-scale row after the test rows), which
   was not traced further. The gain error, the clock coupling and the row bench improved.

plate2 started near the supply after a power-up
   Every bench started from an operating point with the supply already on, where plate2 sits with
   sum, so none showed that nothing drove plate2 in high-gain rows. The powerup
   and powerup_pixel benches ramp the supply, the references and both bias currents from 0 V in
   10 ns with no operating point and raise en 1 us later. Through the wake S1 is open and out
   rails at 1.97 V, and at fast_hot the off plate2 switches leaked plate2 up to 1.96 V by the
   first row. From there they leaked it down again, by 190 mV over the first row, and that charge
   reached sum through Cf2. On the extracted leaves at fast_hot the first offset row held 1.2699 V
   against 1.1861 V from an operating point, the first test pair read a gain 4.30 % high and an
   input offset of -16.8 mV, and the first dark row of powerup_pixel held 1.2917 V, 8.54 % FS off.
   plate2 was still at 1.69 V 34 us after the ramp. tt and slow_cold held the rows (0.53 and
   0.47 %, 1.31 % FS at most).

   A first mend held plate2 at vref through cycle 12 of every row, as a dual row does. The first
   rows then read true, but the charge that plate2's vref switch leaves on the open plate after S1
   has opened reached out as in a dual row. At fast_hot the high-gain systematic input offset
   moved from 3.49 to 4.55 mV on the testlevel bench, against the core's 5 mV row, and the worst
   row of the powerup benches read 2.24 % FS.

   A high-gain row now holds plate2 at vref from cycle 0 to cycle 10 and opens it at cycle 11, a
   cycle before S1 opens. The switch's charge and kT/C are then fixed on plate2 before the summing
   node's charge is frozen, and in the amplify phase sum returns to the level at which S1 opened,
   so the charge on Cf2 is what it was and none of it reaches out. At fast_hot the first test pair
   reads 0.63 % with 3.50 mV of input offset and every row of both benches is within 1.72 % FS, the
   figures of the benches that start from an operating point. Once outside CI at fast_hot the same
   holds with a 50 us ramp, with en tied to the supply and with the time step halved (0.63 % and
   1.73 % FS at most), at fast_hot with vdd = 1.62 (0.68 %, 1.29 % FS) and at both crossings of
   ``make crossing`` (0.62 % and 1.37 % FS at most). For the 30 samples at tt the offset sigma
   stays 7.2 uV. Low-gain and dual rows are unchanged.

   Two rows moved the wrong way, though both hold. The core bench now drives p1l as the sequencer
   does, and its gain error went from 0.50 to 0.53 % at tt and from 0.50 to 0.51 % at slow_cold
   (0.75 % at fast_hot either way). plate2 now opens from vref instead of from the level that it
   took at the operating point, so its junction strays sit at another bias, but this cause was not
   isolated. The reset-phase margin is now the worse of the loop with Cf2 open and the loop with
   Cf2 at vref, since a high-gain reset phase holds both, so it reads 85.5 degrees at tt where the
   open loop alone gave 85.9.

Sequencer and co-simulation
---------------------------

$ROOT is not expanded by ngspice
   ngspice 45 expands no environment or shell variable in a d_cosim model parameter and lowercases
   the literal path. signoff substitutes the project root. A plain run is made from build/ with a
   link named ``$root`` that points at the project root.

A missing compiled sequencer hangs ngspice
   d_cosim prints ``Unable to open input file`` and then waits. The Makefile builds
   build/plucol_seq_cosim.vvp before any simulation.

A second sequencer in one deck crashes ngspice
   Icarus holds one simulation a process, so two d_cosim instances end in a segmentation fault.
   Every deck holds exactly one sequencer.

Outputs never left zero with en high from the start
   A deck with en high at time zero never gives the sequencer an edge on its asynchronous reset, so
   every output stays at 0 V. Every deck starts with en low.

$isunknown on a concatenation
   Icarus 13 returns 1 from ``$isunknown({a, b})`` with both bits known. The reset test copies the
   outputs into one vector before the check.

A test plan hid a missing reset
   Starting the first plan with a pixel row set gain_next to a known value, so a gain_next register
   without reset still gave zero unknowns. The plan now starts with a test row, and that slip gives
   48 unknown samples.

Measurements ran the transient twice
   .meas lines in a deck whose control block also runs the transient made ngspice run it again,
   and the second run found the sequencer already finished ("This VVP simulation has already run
   and can not be reused"), which voided the column bench. The column bench's measurements sit in
   its control block after run.

A step of light onto a floating photodiode stalled the time step
   Under the planted early-release fault, 600 nA switched on in 1 ns onto a floating photodiode
   stopped ngspice with "timestep too small" at pd. The eclipse bench's light has 20 ns edges, and
   the bench uses Gear integration, because trapezoidal steps stalled on the photodiode's forward
   junction at 600 nA and 85 C.

Keywords as names
   release and before are SystemVerilog keywords, so a task and a variable of those names in the
   synchroniser case stopped compilation. They are enable and old_code.

Icarus has no unpacked structs
   Icarus 13 refused the row plans as arrays of unpacked structs, so the plans are parallel
   arrays.

Testbenches connected by .* broke on new ports
   The model testbenches and the timing dump connect plucol_seq by .*, so the mode input and the
   strobe output stopped every one of them from compiling. An undriven mode input would make every
   output unknown, so each testbench declares mode and drives it.

Read noise
----------

Noise deck aborted
   The first noise deck gave its input sources no AC value, and ngspice aborted every .noise run
   without an error exit. Each .noise input source now has ``ac 1``.

Read noise above its limit
   The first estimate, integrating each .noise spectrum from 10 kHz, gave 293 uV at typical against
   250 uV. The three steps below were recorded in order.

   1. The estimate now weights each spectrum by the double sampling (sin^2 of pi f T with
      T = 3.45 us), which removes the OTA's stored slow noise. It gave 291 uV at typical and 318 uV
      at fast_hot. The OTA and S1 noise frozen on the summing node (200 uV at the input) and the
      column line (151 uV) were the largest parts.
   2. S1's own thermal noise in the reset phase is the sampled kT/C of Cin and Cf, which the
      estimate also added by formula, so it was counted twice. It is now taken out of the reset
      spectrum (from its .noise contribution) and counted once, by the formula. This gave 276 uV at
      typical. No circuit changed.
   3. The OTA noise frozen on the summing node scales with the load on out in the reset phase, not
      with the OTA's gm. A 6 pF MIM load now joins out through a pfet while P1 is high and is
      released with P1, after S1, so the amplify phase never sees it. The input pair became
      nfet_01v8_lvt, whose 1/f noise is far lower, a 0.5 pF MIM on out narrows the amplify-phase
      noise band, and the Cf plate's pfet to vref was widened to W = 4. The estimate is now 200 uV
      (slow_cold), 216 uV (tt) and 237 uV (fast_hot). It costs about 90 ns of settling (552 ns at
      fast_hot), 11 uV of offset sigma (74 uV over 30 samples) and 6.5 pF of MIM area. Twice the
      tail and fold current gave nothing, because the noise band widened as the noise density
      fell, and without the reset load it cut the reset-phase margin to 43 to 48 degrees. A larger
      input pair raised the real summing-node capacitance and made the frozen noise worse.

   With the column load changes above, the estimate is 156 uV (slow_cold), 173 uV (tt) and
   193 uV (fast_hot).

Layout
------

Kit generators counted errors that the cell does not have
   Magic's full-rule count in the cell scripts checks each generated device as a subcell of its own.
   Transistors drawn without their own tap ring reported latch-up and well-tap errors (LU.2, LU.3,
   nwell.4), and the stage's devices reported a gate pad under the metal1 minimum area (met1.6)
   even where a wire of the cell covers it. Neither signoff deck showed them. Every transistor is
   now flattened into its cell after placement, and the count is zero.

MIM generator shorted the summing-node straps to col
   The kit's MIM generator draws a via3 and a metal4 strip on the east side of every unit for the
   bottom plate, whatever bconnect is set to. In the 3 x 3 array that strip shorted the metal4 sum
   straps to col. The array units of plucol_sc are painted directly with the generator's layers and
   margins, and each bottom plate has a metal3 tab into the gap at one corner that carries its via.

Bottom-plate tab failed met3.1
   A tab joined to a 0.2 um metal3 margin around the capm failed met3.1 at the corner where they
   meet. The margin is now 0.35 um.

Cf saw more fringe than each Cin
   With only the straps needed for connection, Cf had four metal4 crossings of its bottom-plate
   edge and each Cin one or two, so Magic gave Cf about 0.3 fF more than each Cin, a 0.3 % gain
   error. Every active unit now carries the same four metal4 arms. Magic also extracts about 5 fF
   between the plates of every unit on top of the device model, the same on each, so the ratio
   stays at 4.

Inverter gate wire touched the drain strip
   The first gate wires of the stage's clock inverters started below the nfet gate contact and
   touched the source and drain strips, which Magic flagged as met1.1 and which would have shorted
   gate to drain. The wires now start at the gate contact.

fold_left split in two
   The first OTA layout failed LVS with fold_left in two pieces. Its metal3 drop to the input pair
   sat at a point where the fold_left bus had been shortened to match fold_right's length, so the
   via landed on nothing. The drop was moved to where both buses exist.

Tap rings met at a T-junction
   Where the tail tap ring stood on the mirror ring, the contact strips of the two rings ended
   0.13 um apart, and Magic reported licon.2. The rings now line up, and the tail ring's west side
   stops its contacts 0.45 um short of the shared side.

Gate contact side moved the channel
   Choosing the gate contact above or below (topc or botc) moves a 4 um finger's channel by
   0.31 um. The inn fingers of the input pair take their contact below and sit 0.31 um lower, so
   the channels of both sides line up.

Gain error grew on the extraction
   The gain error at typical went from 0.27 % on the schematic, with its estimated wire loads, to
   0.77 % on the extracted OTA and stage, and the core bench reads 1.04 % at fast_hot. The
   extraction puts 0.75 fF between sum and out, across Cf, most of it between S1's own source and
   drain strips (0.66 fF in S1 alone), against the 0.2 fF that the schematic estimated. That is
   0.75 % of Cf. The binding row (3 %) holds with more than 2 % of margin, and the testlevel stretch
   row (1 %) still holds at 0.92 %, so S1 was left as drawn.

Inverters of the upper band reached vdd through the well only
   The first band with the p1l and p2l inverters and plate2's switches failed LVS, because four
   inverters whose tap rings sat at an uneven pitch met vdd only through the n-well. A full-width
   metal1 vdd band joins every ring.

Notches between via pads
   Via pads 0.04 um apart on metal2 and on the metal3 plate2 bar failed the spacing rules. A fill
   rectangle closes each gap.

Magic couples across 2 um
   The technology's sidehalo is 8 um. Mout2's plate2 join on metal2 took 0.2 fF from the out line
   2 um away and 0.17 fF from p1e_buf. vss metal2 on both sides of the join removed both.

S1's strips still coupled sum to out
   S1's source and drain strips put 0.35 fF between sum and out in the stage alone. Contacts over
   the middle quarter of each strip (diffcov 25) cut it to 0.23 fF. The partial contacts left
   metal1 slivers and notches (met1.1, met1.2), so the out stack sits on the contacted middle. The
   generator anchors a positive coverage at the bottom of the strip and a negative one at the top.
   The extraction does not model the longer unsilicided path, estimated at 0.3 kOhm.


Column strip
~~~~~~~~~~~~

OTA out coupled into inn along the strip
   Redrawn 20 um wide, the OTA ran its out and inn tracks side by side on metal4, and their
   sidewalls coupled 0.1 fF from out into inn. That adds to Cf and costs about 0.1 % of gain.
   vss shields on metal3 under the out track and on metal4 between the tracks leave 0.061 fF.

S1 opened at once after the limiter moved
   With the L 16 limiter of p1e's slow pull-up on the vdd side of the minimum pfet, its channel
   charge lifted p1e_b to about 1.3 V as soon as p1e fell, so S1 opened almost at once and the
   extracted offset grew from 2.9 to 4.1 mV. The limiter now sits on the p1e_b side of the
   minimum pfet, and p1e_b rises over about 30 ns again.

S1's own metal1 strips coupled sum to out
   The stage's first cut at the strip width had 0.87 fF between sum and out, 0.68 fF of it in S1's
   full-length source and drain strips. Metal1 now covers the strips only at their joins, and a
   vss metal4 shield runs between the sum and out tracks. That leaves 0.52 fF, and the gain error
   at tt fell from 0.95 % to 0.62 % on the extracted core.

col picked up 21 fF from vbnc
   col's metal4 ran 0.3 um from the vbnc pass-through for 190 um over the stage. col now keeps its
   own track up to the stage's switches and then steps east, which leaves 3.1 fF.

No room for a via at the limiter's end
   The gate bar and the tap ring left no room for a via stack at the west end of the L 16 limiter.
   That end leaves westward over the ring on metal1, through a minimum via1, and rises on metal2
   and metal3.

Bias resistors lost their implant
   After a full drc check, Magic left the high-resistance poly marker (RPM) out of the next gds
   write, so the bias generator's resistors were extracted as generic poly and LVS failed.
   Reloading the GDS output style did not help. Every cell script now writes its GDS before the
   DRC count.

Notches in the bias generator
   Three via pads next to another shape of the same net left gaps narrower than the metal1 and
   metal2 spacing (met1.2, met2.2): the small pfets' gate tabs, the diode bridge of Mvbpc and the
   link from Moff_vbpc to the vbpc gate bus. Each gap is filled with one rectangle.

ibias on a metal5 line would have joined the neighbours
   The first bias cell took ibias on a metal5 line across the whole width, like the shared lines,
   so abutted strips would have shorted their reference currents together. ibias now enters at
   the far edge of the strip on its own metal4 track, and the off switch reaches that track on a
   metal5 stub that stops short of the cell edges. The track cannot come from the array edge,
   because the OTA's output capacitor covers it.

Sequencer lines carry about 10 fF a strip
   Each control line crosses the strip on metal5 at the layer's minimum width and spacing and
   meets the straps, the tracks and its two neighbours, so its wire alone is 7 to 8 fF, and the
   local inverter's gate adds about 2 fF. The line capacitance bench reads 8.5 to 9.9 fF at tt,
   against the 5 fF that the plan estimated. Doubling the spacing would save about 1.2 fF, so the
   lines stay at the minimum pitch. A line across 512 strips carries about 5 pF.

Rows that moved when every leaf was drawn
   Against the closing run before the strip, with only the OTA and stage extracted, every row
   still holds, and several improved (gain error 0.68 % at worst from 0.92 %, clock coupling
   0.070 fF from 0.090 fF). Five moved the other way. The least pixel step ratio fell from 0.850
   on the schematic pixel to 0.823 on the drawn one at slow_cold, at the lowest photodiode level.
   The drawn pixel carries 3.4 fF on the follower's source, 1.9 fF of it to col inside the select
   fingers, and the cause was not isolated further. The model's step per charge now disagrees by
   up to 1.34 % (slow_cold) against 0.52 %. Most of it is the charge run's lower follower gain
   (0.864 against the sense run's 0.871 at tt), which points at a column not fully settled after
   the charge now arrives in 0.2 us. Settling grew by 8 to 22 ns, the reset-phase margin fell by up
   to 0.5 degree and the row bench's worst error went from 1.79 to 1.81 % FS at fast_hot. These
   came with the redrawn stage and OTA and the reset read with the reset on, and were not traced
   to one cause.

Channel model
-------------

Reset noise reached only half the held outputs
   The first photon transfer curve gave a conversion gain 22 % above the charge run's, and a dark
   output variance half of the expected reset noise. The model slept between input changes and
   was woken by the same inputs that its reset and sample blocks acted on. Where the loop ran
   first, it settled onto the old column level and slept through the reset's new kT/C draw, so
   the output kept a stale target. Every block now updates the state first and then wakes the
   loop through an event. The dark variance then matched the reset and read noise within 3 %, and the shot
   variance of a 6500-electron row matched N times the squared conversion gain within 0.5 %.

Noise streams of parallel columns overlapped
   Each instance started its generator at the seed plus a multiple of the generator's own
   increment, so column k drew column k+1's numbers one draw later. The starting state is now
   mixed from the seed and the stream number.

Charge comparison could not fail
   The first model bench set the sense node's capacitance and the follower gain from the charge
   run's own photodiode and column steps, so the model's output step per charge repeated the
   transistor figure that it was compared with, apart from the amplifier gain. The capacitance
   fitted from the photodiode ramp also came out with the wrong sign (-1.3 to +4.2 fF/V), because
   a 0.17 V ramp with clock coupling on it cannot resolve a 1.5 fF/V change. The sense node and
   follower now come from a small-signal run of the pixel with its column load, the photodiode
   held by a source at 1.8 V and six levels 50 mV apart below it (benches/model/sense.sp). At tt
   that gives 10.21 fF at the reset level, rising by 1.48 fF/V, where the charge run reads 10.37 fF
   averaged over its 0.17 V step, and the model's step per charge agrees with the whole channel
   within 0.47 %.

Model held a stale output when two edges coincided
   Once p1e rose at cycle 47 on the same clock edge as p2 fell, the model took the new inputs'
   target before it moved the output over the interval just ended, so the output it held at the
   p2 edge was not the one the amplify phase had settled to. The output now settles toward the
   target that held during each interval, and only then takes the new one.

Charge run's light overlapped the slow release
   With the reset released at cycle 47 over about 0.3 us, the charge run's light, which started at
   cycle 0.5 of the next row, met a reset pfet that was not yet off, and part of the charge flowed
   back from vdd. The charge run then read 11.54 fF against the sense run's 10.92 fF, and the
   model's step per charge disagreed by 5.1 % at tt. The light now runs from cycle 5 to cycle 7
   at 9 nA, the same 1.8 fC, and the disagreement is 0.69 % at tt.

Model high gain 1.7 % off with plate2 open
   On the first Cf2 layout the stage read a high gain of 3.910 and the model 3.977. plate2 is open
   in high-gain rows, and its strays (about 2.5 fF to out and Cf's plate, 1.2 fF to col) act
   through Cf2 in series. The model now solves the charge of sum and of every open plate, and the
   model bench reads plate2's strays from the netlist (plate2_out_ff, plate2_col_ff,
   plate2_rest_ff). The agreement became 0.018 %.

Model output ran away before the first row
   With every plate open the strays alone entered the output's target equation as if they were
   feedback. The output now holds while no feedback plate is on out.

Photon transfer curve's sense-node check failed at full scale
   Once the fit ran to full scale, the sense node from the curve missed its tolerance (5.2 %
   against 5.0 %). The tolerance under-counted the bias of C(V), since the variance slope at a
   depth d corresponds to C0 + 3kd, and the slope error taken from the residuals ignored that
   bright levels scatter far more. The check now compares with the value that the same fit gives
   on the sense run's C(V), and the slope error comes from each variance's sampling error,
   2 v^2 / (frames - 1).

Model loop too slow for 2000 frames
   The column record took 3.5 ms a column and row, from automatic tasks, 10 ns steps down to
   0.1 uV of settling, two updates at each input edge and repeated system calls. Static tasks, the
   exact slew and exponential solution with steps that double after each change, and one update an
   edge make it about eight times faster, 0.45 ms a column and dual row.

Icarus limits in the model
   A case statement on a string compiled and then failed at run time, so the model uses if and
   else. Subroutine ports that are unpacked arrays are not supported, so they are packed vectors.
