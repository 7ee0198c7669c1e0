plucol column readout channel
=============================

plucol is one column readout channel for a CMOS image sensor on SKY130. A 3T pixel drives the
column line, and a capacitive-feedback amplifier takes the difference between the pixel's signal
level and its reset level (delta double sampling). The OTA offset is stored on Cin and Cf during
the reset phase, and the pixel follower's threshold cancels in the difference. The held output is

   out = VREF - G (Vrst - Vsig) - G Vos

where G is close to Cin/Cf = 4 (Cin = 400 fF, Cf = 100 fF) in high gain and Vos is a small
systematic input offset that is common to all columns. A second feedback capacitor Cf2 of 150 fF
joins Cf for a low gain of Cin/(Cf + Cf2) = 1.6, which fills the output span with the 0.5 V column
swing that the pixel gives at the worst corner. In dual mode one exposure is read in both gains in
the same row: the high-gain output is sampled first, then Cf2 joins and the low-gain output is
sampled. A test mode switches the column to two reference levels, so that a production tester can
read the gain and offset of each column in each gain without light. A SystemVerilog sequencer runs
the row timing.

The 3T pixel's reset kTC noise is not removed. The reset level is read after the signal level
with the hard reset still on, so it carries almost none of the photodiode's kT/C, while the signal
level carries the kT/C that the previous release froze on the photodiode. The read therefore
carries about sqrt(kT/C) of the sense node in place of the sqrt(2kT/C) of a read that takes its
reset level from a new, released reset (see Greig, Development of CMOS Active Pixel Sensors,
section 3.5.6). Because the reset is on while the reset level is read, every light from full
scale up, the sun included, reads full scale.

::

    bench PD - plucol_pixel -+- col (1.5 pF) -+- Cin 400f -+--------------+
                             |                |            | S1 (p1e)     |
         plucol_colload (sink, load)          |       +----+--+          |
                             |                |   sum |- OTA  +-- out ---+-- 2 pF ADC
                plucol_inject (vtlo/vthi)     |  vref |+      |    |
                                              |       +-------+    |
                                              |   Cf 100f: p1 -> vref, p2 -> out
                                              |   Cf2 150f: p1l -> vref, p2l -> out
    ibias - plucol_bias - vbn vbnc vbp vbpc - en
    clk, en, test, mode[1:0] - plucol_seq (SystemVerilog) - sel load rst_b p1e p1 p2 p1l p2l tlo thi
                                                             strobe

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - plucol_pixel
     - pfet_01v8 hard reset, nfet_01v8_lvt follower (W/L 2), nfet_01v8_lvt row select (W/L 67),
       drawn at a 10 um pitch with a 3 x 3 um photodiode window
   * - plucol_colload
     - cascoded nfet_01v8 sink of 5 uA (W 5.35, L 8) switched at the cascode's drain by load, and
       4.5 pF of MIM that band-limits the column
   * - plucol_inject
     - two lvt transmission gates (nfet W 4, pfet W 8) that connect the column to vtlo or vthi
   * - plucol_ota
     - folded cascode with an lvt NMOS input pair, 20 uA tail, 2 x 15 uA fold, 0.5 pF on out
   * - plucol_sc
     - 8 Cin, 2 Cf and 3 Cf2 units of 50 fF cap_mim_m3_1 and end dummies, S1 (opening over about
       30 ns, with a half-size dummy on the out side), the plate switches of Cf (p1 to vref, p2 to
       out) and of Cf2 (p1l to vref, p2l to out), a 6 pF load switched onto out during p1, and a
       minimum input inverter on every clock line
   * - plucol_core
     - plucol_sc with plucol_ota on top of it, drawn as one block with the wires between them
   * - plucol_bias
     - wide-swing cascode bias from the strip's own 5 uA reference, off while en is low
   * - plucol_column
     - the column strip: plucol_inject, plucol_colload, plucol_core and plucol_bias stacked in a
       20 um wide strip that abuts its neighbours
   * - plucol_channel
     - plucol_pixel, plucol_column, the row drivers and the sequencer (SPICE top level)
   * - plucol_seq
     - row sequencer (SystemVerilog)

Ports
-----

The ports are those of plucol_channel. The ports of the strip are given under Layout and area.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - ibias
     - in
     - bias current, 5 uA into the pin, the strip's own reference
   * - row_bias
     - in
     - row driver bias, 0.15 uA drawn from the pin, which sets the rise of rst_b
   * - vref
     - in
     - reference, 1.20 V, which sets the OTA input and the dark output
   * - vtlo, vthi
     - in
     - test levels, 0.70 V and 0.90 V
   * - clk
     - in
     - row clock, 10 MHz
   * - en
     - in
     - enable, and the asynchronous reset of the sequencer
   * - test
     - in
     - test mode, through a two-flop synchroniser
   * - mode1, mode0
     - in
     - gain mode, mode[1:0]: 00 high, 01 low, 10 dual; 11 keeps the previous row's mode
   * - col
     - inout
     - column line
   * - pd
     - inout
     - photodiode node of the pixel
   * - out
     - out
     - held output into the ADC input

Row timing
----------

A high-gain or low-gain row is 48 cycles of clk (4.8 us), and a dual row is 96 cycles (see Gain
modes below). Every control is a register output and changes on a rising
edge of clk. After en rises, a wake count of 20 cycles lets the bias settle, and row 0 starts on
the 21st rising edge. While en is low all outputs are low, so the switches are open, the column
sink is off and the photodiode is held in reset.

In a pixel row the column settles to the signal level while the OTA is in unity feedback (p1e and
p1). S1 opens at cycle 12 and freezes the summing node, the Cf plate leaves vref at cycle 13 and
joins out at cycle 14. The photodiode is then reset from cycle 15 and held in reset until the end
of the row, so out settles to its held value while the column carries the reset level with the
reset on. The ADC samples out in cycle 46, which strobe marks. At cycle 47 p2 falls, S1 closes and rst_b
starts its slow rise, so S1 is closed before the photodiode floats, and the pixel integrates light
from cycle 47 into the next frame. In a test row the pixel stays off, the column sink is off, and the
injector holds the column at vtlo (offset row) or steps it from vtlo to vthi at cycle 16 (gain
row).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Output
     - Pixel row
     - Offset row
     - Gain row
   * - sel, load
     - high 0 to 47
     - low
     - low
   * - rst_b
     - low 15 to 46, and low 0 to 4 in the first pixel row after the wake or a test row
     - low
     - low
   * - p1e
     - high 0 to 11 and 47
     - high 0 to 11 and 47
     - high 0 to 11 and 47
   * - p1
     - high 0 to 12
     - high 0 to 12
     - high 0 to 12
   * - p2
     - high 14 to 46
     - high 14 to 46
     - high 14 to 46
   * - p1l
     - high 0 to 10
     - high 0 to 10
     - high 0 to 10
   * - tlo
     - low
     - high 0 to 46
     - high 0 to 14
   * - thi
     - low
     - low
     - high 16 to 46
   * - strobe
     - high in cycle 46
     - high in cycle 46
     - high in cycle 46

The table gives high-gain rows, in which p2l stays low. In low-gain rows p1l follows p1
(high 0 to 12) and p2l follows p2 (high 14 to 46).

The row type is decided at cycle 0 from the synchronised test input, so test must be settled two
clock cycles before the row starts. Test rows alternate offset, gain, offset and so on, and the
first test row after enable, after any pixel row or after a change of gain mode is an offset row.
The photodiode stays in reset through test rows. In the first pixel row after the wake or a test
row it is released at cycle 5, once the select is up and the column has settled, so that its reset
level is set as in every other pixel row. Such a row integrates light from cycle 5 to cycle 11.

Gain modes
~~~~~~~~~~

The gain mode is taken at the start of each row. Cf2's plate (plate2) switches like Cf's plate. It
sits at vref while p1l is high, so Cf2 stores the OTA offset with Cin and Cf, and joins out while
p2l is high. In high-gain rows plate2 is held at vref from cycle 0 to 10 and opens at cycle 11, a
cycle before S1, and p2l stays low. S1 then opens on a summing node that sees Cf2 only in series
with plate2's strays, and the charge and kT/C that plate2's vref switch leaves stay on plate2, so
high gain keeps its feedback factor, settling, offset and noise. Because plate2 starts every row at
vref, the first rows after a power-up read like any later row.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - mode[1:0]
     - Mode
     - Row time
     - Output
   * - 00
     - high
     - 48 cycles, 4.8 us
     - out = VREF - 4 (Vrst - Vsig), sampled at cycle 46
   * - 01
     - low
     - 48 cycles, 4.8 us
     - out = VREF - 1.6 (Vrst - Vsig), sampled at cycle 46. p1l follows p1 and p2l follows p2
   * - 10
     - dual
     - 96 cycles, 9.6 us
     - high gain sampled at cycle 46, then Cf2 joins out at cycle 48 and the low gain is sampled at
       cycle 94, from one pixel read
   * - 11
     -
     -
     - not a mode, the row keeps the previous row's mode

A dual row takes two row slots, so that a column ADC that converts one sample in each slot on
alternate sampling capacitors can take both. The summing node's charge is frozen when S1 opens at
cycle 12 and is conserved through both samples. Plate2 is not frozen with it. It leaves vref at
cycle 13, so it also keeps what the column's movement in cycle 12 put on Cf2, and it stays open
through the high-gain sample. When it joins out at cycle 48 the output moves to the low gain, which
no longer depends on plate2's own charge. Under steady light this sets the high-gain sample apart
from a high-gain row (see the gain error in Electrical characteristics). A pixel that swings the
column past the high gain's 0.2 V clips the high-gain sample at the bottom of the span and still
reads true in the low-gain sample. A dual frame runs at half the row rate.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Output
     - Dual pixel row, cycles 0 to 95
     - Dual test row
   * - sel, load
     - high 0 to 95
     - low
   * - rst_b
     - low 15 to 94 (and 0 to 4 in the first pixel row after the wake or a test row)
     - low
   * - p1e
     - high 0 to 11 and 95
     - high 0 to 11 and 95
   * - p1, p1l
     - high 0 to 12
     - high 0 to 12
   * - p2
     - high 14 to 94
     - high 14 to 94
   * - p2l
     - high 48 to 94
     - high 48 to 94
   * - tlo
     - low
     - offset row 0 to 94, gain row 0 to 14
   * - thi
     - low
     - gain row 16 to 94
   * - strobe
     - high in cycles 46 and 94
     - high in cycles 46 and 94

strobe is high in cycle 46 of every row slot whose output is valid: cycle 46 of high and low rows,
and cycles 46 and 94 of dual rows. At a strobe, p2l tells the ADC which gain is on out (high: p2l
low). A dual row counts as one row in the alternation of test rows.

.. figure:: plots/timing.png

   Sequencer outputs over a high-gain, a low-gain and a dual pixel row, then an offset row and a
   gain row, from the sequencer RTL in Icarus (``make plots``). Each level is drawn from the clock
   cycle at which it is registered.

Sequencer
---------

plucol_seq is synthesisable SystemVerilog with one clock (clk) and en as its asynchronous active-low
reset. TEST passes through a two-flop synchroniser (test_meta, test_sync) cleared by en, and
test_sync alone decides the row type at the row's first edge, so a change of TEST at any time can
never split a row between offset and gain.

mode[1:0] passes through its own two-flop synchroniser (mode_meta, mode_sync) and one more
register (mode_last). A row takes the synchronised word only when it equals the word one edge
earlier and is a mode, otherwise it keeps the previous row's mode. The two bits can pass their
synchronisers an edge apart when they change together, and the agreement keeps such a change from
starting a row in a mode that was never asked for. mode must therefore be stable from the edge
three cycles before a row start. After en rises the mode is high gain until an agreeing word says
otherwise. A row whose mode differs from the row before cannot be a gain row, so a tester never
pairs an offset row of one gain with a gain row of the other.

The sequencer holds 37 flops. It goes through the stock OpenROAD flow for sky130hd (``make flow``)
with a 10 MHz clock, controls settled within 5 ns of the edge, a 5 ns bound on en, test and mode,
and a 5 % derate at both corners.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Route violations
     - 0
     - 0
   * - Worst setup slack, ss 100 C 1.60 V and ff -40 C 1.95 V (ns)
     - 3.134 (slow)
     - at least 0
   * - Worst hold slack, both corners (ns)
     - 0.160 (fast)
     - at least 0
   * - Self-checking bench around the model, failures over 46 rows in the three modes
     - 0
     - 0
   * - Icarus reset test in each mode, unknown outputs and mismatches
     - 0, 0
     - 0
   * - TEST synchroniser case, split or wrong rows
     - 0
     - 0
   * - Mode synchroniser case, rows of a wrong mode or split type
     - 0
     - 0

The figures are from the flow and seqbench benches of ``signoff run signoff/plucol.toml``.

Test mode
---------

The tester sets the gain mode, holds test high for two rows and reads out at the end of each:

1. The offset row gives V0.
2. The gain row gives V1.
3. gain = (V0 - V1)/(VTHI - VTLO).
4. Input offset = (VREF - V0)/gain.

After any pixel row or any change of mode the next test row is an offset row again, so a run of
test rows always starts with V0 of its own gain. The input offset contains the systematic offset
Vos of that gain. Each gain is tested in its own mode, and a dual pair of test rows gives V0 and V1
of both gains at once, the high gain from the samples at cycle 46 and the low gain from those at
cycle 94.

The procedure holds in each gain with any two levels whose step keeps the output inside the span.
The standard levels of 0.70 V and 0.90 V step the output by 0.8 V in high gain and by 0.32 V in low
gain. For a full-span step in low gain VTLO is lowered to 0.40 V, as the low-gain testlevel bench
does.

At tt the testlevel bench holds V0 = 1.1894 V and V1 = 0.3936 V with VREF = 1.2000 V,
VTLO = 0.7000 V and VTHI = 0.9000 V. The gain is then (1.1894 - 0.3936)/0.2000 = 3.979, a gain
error of 0.53 %, and the input offset is (1.2000 - 1.1894)/3.979 = 2.66 mV. In low gain the
testlevel_low bench holds V0 = 1.1954 V and V1 = 0.3968 V with VTLO = 0.4000 V, so the gain is
(1.1954 - 0.3968)/0.5000 = 1.597, a gain error of 0.17 %, and the input offset is
(1.2000 - 1.1954)/1.597 = 2.88 mV. The benches print these from their unrounded levels as
2.665 mV and 2.872 mV.

Electrical characteristics
--------------------------

The corners are listed below. Typical is tt, and min and max are the least and greatest value
over the three corners, with the corner that gives them. Rows without a min and max are simulated
at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - R and C
   * - slow_cold
     - ss
     - 1.62
     - -20
     - high
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - fast_hot
     - ff
     - 1.98
     - 85
     - low

In the source column, "extracted" marks a bench that simulates the capacitance extractions of
every leaf: plucol_pixel, plucol_colload, plucol_inject, plucol_ota, plucol_sc and plucol_bias.
"Extracted core" marks the core bench on the extraction of the whole plucol_core, wires between
the two cells included, and "extracted strip" a bench on the extraction of the whole
plucol_column. The figures come from ``signoff run`` of ``signoff/plucol.toml``,
``signoff/plucol_core.toml`` and ``signoff/plucol_column.toml`` in the closing run of ``.ci/run``
on a clean clone. The plots are drawn by ``make plots``, which runs the benches again with
``signoff sim`` and marks each picture with the commit that it ran on.

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 12 11 8 19

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Gain from the test levels
     - 3.975 (fast_hot)
     - 3.979
     - 3.981 (slow_cold)
     -
     - V/V
     - extracted, testlevel bench
   * - Gain error against 4
     - 0.47 (slow_cold)
     - 0.53
     - 0.63 (fast_hot)
     - at most 3, and 1
     - %
     - extracted, testlevel bench
   * - Gain error, worst of 30 mismatch samples
     -
     - 0.68
     -
     - at most 3, and 1
     - %
     - extracted, testlevel bench
   * - Input offset sigma, 30 mismatch samples
     -
     - 7.2
     -
     - at most 100
     - uV
     - extracted, testlevel bench
   * - Systematic input offset Vos
     - 2.01 (slow_cold)
     - 2.67
     - 3.50 (fast_hot)
     -
     - mV
     - extracted, testlevel bench
   * - Settling to 0.1 % of a 0.8 V step into 2 pF
     - 527 (slow_cold)
     - 535
     - 580 (fast_hot)
     - at most 1000
     - ns
     - extracted, testlevel bench
   * - Low gain from the test levels
     - 1.597 (tt)
     - 1.597
     - 1.598 (slow_cold)
     -
     - V/V
     - extracted, testlevel_low bench
   * - Low gain error against 1.6
     - 0.15 (slow_cold)
     - 0.17
     - 0.21 (fast_hot)
     - at most 3, and 1
     - %
     - extracted, testlevel_low bench
   * - Low gain error, worst of 30 mismatch samples
     -
     - 0.27
     -
     - at most 3, and 1
     - %
     - extracted, testlevel_low bench
   * - Low-gain input offset sigma, 30 mismatch samples
     -
     - 7.9
     -
     - at most 100
     - uV
     - extracted, testlevel_low bench
   * - Low-gain systematic input offset
     - 2.17 (slow_cold)
     - 2.87
     - 3.79 (fast_hot)
     -
     - mV
     - extracted, testlevel_low bench
   * - Low-gain settling to 0.1 % of full scale, 0.8 V step into 2 pF
     - 334 (fast_hot)
     - 338
     - 360 (slow_cold)
     - at most 1000
     - ns
     - extracted, testlevel_low bench
   * - Core gain error against 4
     - 0.51 (slow_cold)
     - 0.53
     - 0.75 (fast_hot)
     - at most 3
     - %
     - extracted core, core bench
   * - Core systematic input offset
     - 2.07 (slow_cold)
     - 2.75
     - 3.65 (fast_hot)
     - -5 to 5
     - mV
     - extracted core, core bench
   * - Core settling
     - 521 (slow_cold)
     - 538
     - 589 (fast_hot)
     - at most 1000
     - ns
     - extracted core, core bench
   * - Core low gain error against 1.6
     - 0.14 (slow_cold)
     - 0.17
     - 0.20 (fast_hot)
     - at most 3
     - %
     - extracted core, core_low bench
   * - Core low-gain systematic input offset
     - 2.13 (slow_cold)
     - 2.82
     - 3.76 (fast_hot)
     - -5 to 5
     - mV
     - extracted core, core_low bench
   * - Core low-gain settling
     - 334 (fast_hot)
     - 335
     - 348 (slow_cold)
     - at most 1000
     - ns
     - extracted core, core_low bench
   * - Clock coupling onto the summing node
     -
     - 0.051
     -
     - at most 0.2
     - fF
     - extracted core, coupling bench
   * - Nonlinearity over the 0.8 V output span
     - 0.003 (tt)
     - 0.003
     - 0.004 (slow_cold)
     - at most 0.5
     - % FS
     - extracted, linearity bench
   * - Low-gain nonlinearity over the 0.8 V output span
     - 0.002 (fast_hot)
     - 0.005
     - 0.005 (tt)
     - at most 0.5
     - % FS
     - extracted, linearity_low bench
   * - Read noise at the column input, estimate
     - 155 (slow_cold)
     - 171
     - 191 (fast_hot)
     - at most 250
     - uV rms
     - extracted, noise bench
   * - Low-gain read noise at the column input, estimate
     - 194 (slow_cold)
     - 214
     - 239 (fast_hot)
     - at most 250
     - uV rms
     - extracted, noise bench
   * - Dual high-gain read noise at the column input, estimate
     - 185 (slow_cold)
     - 204
     - 227 (fast_hot)
     - at most 250
     - uV rms
     - extracted, noise bench
   * - Phase margin, reset phase, worst of Cf2 open and at vref
     - 85.0 (fast_hot)
     - 85.5
     - 86.4 (slow_cold)
     - at least 60
     - degrees
     - extracted, stability bench
   * - Phase margin, amplify phase, worst of three output levels
     - 87.4 (slow_cold)
     - 87.9
     - 88.1 (fast_hot)
     - at least 60
     - degrees
     - extracted, stability bench
   * - Low-gain phase margin, reset phase with Cf2 at vref
     - 85.0 (fast_hot)
     - 85.5
     - 86.4 (slow_cold)
     - at least 60
     - degrees
     - extracted, stability bench
   * - Low-gain phase margin, amplify phase, worst of three output levels
     - 79.3 (slow_cold)
     - 83.1
     - 84.0 (fast_hot)
     - at least 60
     - degrees
     - extracted, stability bench
   * - Power, average over a pixel row
     -
     - 101
     -
     - at most 270
     - uW
     - extracted, power bench
   * - Bias start-up from en rising
     - 0.25 (slow_cold)
     - 0.26
     - 0.27 (fast_hot)
     - at most 2
     - us
     - extracted, wake bench
   * - Whole channel, dark and full-scale rows, worst
     - 0.98 (slow_cold)
     - 1.30
     - 1.70 (fast_hot)
     - at most 3
     - % FS
     - extracted, row bench
   * - Whole channel, frame of eight rows, worst
     -
     - 1.50
     -
     - at most 3
     - % FS
     - extracted, frame bench
   * - Spread of the offset rows in the frame
     -
     - 0.0001
     -
     - at most 0.4
     - mV
     - extracted, frame bench
   * - Dual rows, dark and bright, both outputs, worst
     - 1.07 (slow_cold)
     - 1.55
     - 2.21 (fast_hot)
     - at most 3
     - % FS
     - extracted, row_dual bench
   * - Dual frame of six rows, both outputs, worst
     -
     - 1.55
     -
     - at most 3
     - % FS
     - extracted, frame_dual bench
   * - Frame that changes mode, worst row
     -
     - 1.50
     -
     - at most 3
     - % FS
     - extracted, mode_change bench
   * - Tester gain after a change of mode, worst error
     -
     - 0.53
     -
     - at most 3
     - %
     - extracted, mode_change bench
   * - Tester gain of the first test pair after a power-up, error
     - 0.47 (slow_cold)
     - 0.53
     - 0.63 (fast_hot)
     - at most 3
     - %
     - extracted, powerup bench
   * - First seven rows after a power-up, test pair first, worst
     - 0.99 (slow_cold)
     - 1.30
     - 1.72 (fast_hot)
     - at most 3
     - % FS
     - extracted, powerup bench
   * - First five pixel rows after a power-up, worst
     - 0.99 (slow_cold)
     - 1.30
     - 1.72 (fast_hot)
     - at most 3
     - % FS
     - extracted, powerup_pixel bench
   * - Held output of a row in sunlight, 6 nA and 600 nA, worst
     - 1.7e-05 (fast_hot)
     - 2.0e-05
     - 3.0e-05 (slow_cold)
     - at most 0.41
     - V
     - extracted, eclipse bench
   * - Dark row after a sun row against the first dark row, worst
     - 0.64 (fast_hot)
     - 0.64
     - 1.00 (slow_cold)
     - at most 3
     - % FS
     - extracted, eclipse bench
   * - Column step over photodiode step, least
     - 0.823 (slow_cold)
     - 0.857
     - 0.876 (fast_hot)
     - at least 0.75
     -
     - extracted, pixel bench
   * - Injector column step error
     - 1e-06 (tt)
     - 1e-06
     - 7e-06 (slow_cold)
     - at most 0.1
     - %
     - extracted, inject bench
   * - Strip gain error against 4
     - 0.46 (slow_cold)
     - 0.53
     - 0.63 (fast_hot)
     - at most 3
     - %
     - extracted strip, column bench
   * - Strip settling
     - 530 (slow_cold)
     - 536
     - 583 (fast_hot)
     - at most 1000
     - ns
     - extracted strip, column bench
   * - Strip with the drawn pixel, dark and full-scale rows, worst
     - 0.96 (slow_cold)
     - 1.27
     - 1.68 (fast_hot)
     - at most 3
     - % FS
     - extracted strip, column bench
   * - Strip bias start-up from en rising
     - 0.288 (tt)
     - 0.288
     - 0.297 (fast_hot)
     - at most 2
     - us
     - extracted strip, column bench
   * - Column sink current at 0.6 V
     - 4.71 (fast_hot)
     - 4.89
     - 5.19 (slow_cold)
     - 4 to 6
     - uA
     - extracted, sink bench
   * - Column sink output resistance, 0.4 to 1.1 V
     - 43 (fast_hot)
     - 90
     - 196 (slow_cold)
     - at least 10
     - MOhm
     - extracted, sink bench
   * - Bias start-up alone, unloaded
     - 0.066 (fast_hot)
     - 0.070
     - 0.070 (tt)
     - at most 2
     - us
     - extracted, bias_wake bench
   * - Sequencer line load a strip, worst line
     - 9.93 (slow_cold)
     - 9.94
     - 9.95 (fast_hot)
     - at most 12
     - fF
     - extracted strip, lines bench

Whole-channel errors compare the held output with VREF - G (Vrst - Vsig) for the sampled column
levels, with G = 4 in high-gain rows and slots and G = 1.6 in low-gain ones, so they include Vos and
the gain error. Full scale (FS) is the 0.8 V output span from 1.2 V down to 0.4 V, which a column
step of 0.2 V reaches in high gain and 0.5 V in low gain. A bright row steps the column by 0.3 to
0.55 V. Its high-gain sample must clip at or below the bottom of the span and is scored by how far
it stays above it, and its low-gain sample is scored like any other.

The systematic offset comes from the gate overlap of S1 as its gate rises. It is part of V0 in the
tester procedure, so the dark output sits 8 to 15 mV below VREF in high gain. The gain error comes
from parasitics that add to Cf in the extraction: 0.29 fF between sum and out, and plate2's strays
to out and to Cf's plate, which act through Cf2 in series while plate2 is open. In low gain they
are a smaller part of Cf + Cf2. In the high-gain sample of a dual row plate2 also holds the charge
that its vref switch left at cycle 13. In the dark this moves the output by a few mV against a
high-gain row, whose plate2 opens before S1 and keeps that charge (a dark row reads 1.2133 V in the
row_dual bench and 1.2151 V in the row bench at tt, and 1.2058 V against 1.2096 V at fast_hot).
Under steady light plate2 also keeps the column's movement in cycle 12, after S1 has frozen sum
and before plate2 leaves vref. By the charge balance this adds Cf2 Cin / (Cin + Cf + Cf2 + Csum)
times the column's fall in that cycle to the signal charge of the high-gain sample, and nothing to
the low-gain sample, whose plate2 joins out. The high-gain sample then holds more signal than a
high-gain row under the same light, and the ratio of the two samples lies above the ratio of the
tester gains, so joining them through the tester gains leaves a step at the joint. The benches end
each exposure at cycle 11, so their dual rows do not show this, and no requirement binds the ratio
of a dual row's two samples.

A dark pixel row reads a column step of about -6 mV, the photodiode's release step. The reset
pfet's gate overlap and 0.04 fF of wire from rst_b lift the photodiode as rst_b rises at cycle
47, and the signal level carries the lift while the reset level, read with the reset on, does not.
A full-scale row needs light that takes the photodiode 0.225 V below vdd, which steps the column by
about 0.21 V. The first pixel row after the wake or a test row integrates from cycle 5 only.

.. figure:: plots/linearity.png

   Held output against the column step at tt in each gain, and its deviation from the best-fit line
   at the three corners. Linearity and linearity_low benches on the extracted leaves,
   ``make plots``.

.. figure:: plots/settling.png

   Output of the gain row from the rise of p2 in each gain, with the 0.1 % band around the held
   value. The 0.8 V step starts when thi rises 200 ns later. Testlevel and testlevel_low benches
   on the extracted leaves at the three corners, ``make plots``.

Read noise
----------

The read noise is an estimate from .noise spectra weighted by the double sampling, plus the sampled
kT/C of the capacitors stored at vref when S1 opens, which stands in for the noise of S1 and the
plate switches. ngspice has no periodic noise analysis, and its devices make no noise in a
transient run. The parts below add in quadrature to the read noise of the electrical
characteristics. The pixel reset kTC is not in them.

Low gain and dual rows store Cf2 with Cin and Cf, so their kT/C is that of 650 fF referred through
Cin, and the OTA noise frozen on the summing node is scaled by the larger summing-node
capacitance. In low gain the amplify-phase noise is referred through Cf + Cf2 and taken over the
wider closed-loop band of the larger feedback factor. The high-gain sample of a dual row keeps
plate2 open, so the kT/C frozen on plate2 when its vref switch opens returns to sum through Cf2,
kT times Cf2 in series with the rest of the summing node, referred through Cin. A high-gain row
opens plate2 a cycle before S1 (see Gain modes), so its parts are those of plate2 open.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Part at the column input (uV rms), slow_cold, tt, fast_hot
     - High gain
     - Low gain
     - Dual, high gain
   * - kT/C of the stored capacitors
     - 104.5, 113.8, 124.3
     - 119.2, 129.8, 141.7
     - 119.2, 129.8, 141.7
   * - OTA noise frozen on the summing node when S1 opens
     - 72.8, 82.1, 93.9
     - 99.0, 110.4, 124.4
     - 99.0, 110.4, 124.4
   * - Column line, sampled twice
     - 70.2, 77.2, 87.2
     - 70.2, 77.2, 87.2
     - 70.2, 77.2, 87.2
   * - OTA noise in the amplify phase
     - 52.5, 59.4, 68.0
     - 93.1, 104.6, 118.2
     - 52.5, 59.4, 68.0
   * - kT/C frozen on the open plate2
     -
     -
     - 50.5, 55.0, 60.1
   * - Total
     - 154.6, 170.8, 191.0
     - 193.9, 214.3, 239.1
     - 185.0, 203.8, 226.7

The parts are from the noise bench on the extracted leaves, in the same closing run. The low gain
has 11 uV of margin at fast_hot, the tightest row of the channel.

.. figure:: plots/noise.png

   Read-noise parts of the high gain at the three corners, and the total in each gain mode. Noise
   bench estimate on the extracted leaves, ``make plots``.

Pixel reset noise
-----------------

The reset level is read with the hard reset on, so the photodiode is held at vdd through the
reset pfet while the column carries it. The kT/C that the pfet leaves on the photodiode when it
turns off at cycle 47 is frozen into the next signal level, and it is the pixel's only reset noise
of any size in the read. The noise bench gives two figures for it, and the model takes a third.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure
     - slow_cold
     - tt
     - fast_hot
     - Source
   * - Photodiode noise with the reset fully on, whole band (uV rms)
     - 457
     - 524
     - 610
     - extracted, noise bench
   * - sqrt(kT/C) of the sense node at the reset level (uV rms)
     - 531
     - 616
     - 726
     - model bench (release_noise_uv), from the extracted sense node
   * - Noise that the held reset level adds at the column (uV rms)
     - 16.3
     - 19.1
     - 21.1
     - extracted, noise bench

The first row is the .noise output at the photodiode with the reset pfet fully on, integrated up
to 100 GHz. It is the noise frozen by a sudden release. Above the follower's bandwidth the follower
no longer bootstraps its gate capacitance, so the node is larger there than at low frequency and
its kT/C smaller. The reset line rises over about 0.3 us, so the pfet's band closes slowly and the
frozen noise moves toward the second row, sqrt(kT/C) of the low-frequency sense node, which the
model draws at each release. No transient noise run was made, so the frozen figure is known to lie
between the two rows and no closer. The third row is the column's noise with the reset on less
its noise with the photodiode held by an ideal source, the part of the held reset level that the
double sampling does not share with the signal level. At tt the pixel's reset noise is thus
0.52 to 0.62 mV at the photodiode and 1.8 to 2.1 mV at the output in high gain (0.7 to 0.9 mV in
low gain), up to about three times the read noise there. A read that took its reset level from a new release would carry sqrt(2) times as much.

Conversion gain
---------------

The sense node is the bench photodiode (8.64 fF at its 1.8 V reset bias), the reset pfet's drain
and the follower's gate. Its capacitance falls with the photodiode's reverse bias, so it is
largest at slow_cold, where vdd is 1.62 V. The sense run holds the photodiode with a source at the
reset level and at six levels 50 mV apart below it, and reads the capacitance and the follower's
small-signal gain at each. The charge run injects 1.8 fC (11235 electrons) at the photodiode in
one row of the whole channel and reads the steps of the photodiode, the column and the output
against a dark row. Both are runs of the model bench.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - slow_cold
     - tt
     - fast_hot
     - Source
   * - Sense node at the reset level (fF)
     - 12.39
     - 10.92
     - 9.39
     - extracted, sense run
   * - Rise of the sense node below the reset level (fF/V)
     - 1.91
     - 1.52
     - 1.03
     - extracted, sense run
   * - Sense node over the 1.8 fC step (fF)
     - 12.52
     - 11.04
     - 9.48
     - extracted, charge run
   * - Conversion gain at the photodiode (uV/e-)
     - 12.80
     - 14.51
     - 16.89
     - extracted, charge run
   * - Conversion gain at the column (uV/e-)
     - 10.76
     - 12.53
     - 14.78
     - extracted, charge run
   * - Conversion gain at the output (uV/e-)
     - 42.89
     - 49.92
     - 58.82
     - extracted, charge run
   * - Conversion gain at the output in low gain (uV/e-)
     - 17.19
     - 20.01
     - 23.61
     - extracted, column conversion gain of the charge run times the low gain of the
       testlevel_low run

The charge run is made in high gain. Every leaf of the sense and charge runs is a capacitance extraction, so the drawn pixel's wires
(about 1.5 fF on pd) are in the sense node. The charge run lights the photodiode from cycle 5 to
cycle 7 of its row, once the reset released at cycle 47 of the row before is fully off.

Channel model
-------------

plucol_channel_model is a real-number SystemVerilog model of the whole channel, driven by the
sequencer's outputs, the photocurrent and the three bench levels, for records too long for
transistor simulation. The stage is modelled by its charges. When S1 opens, the charge of the
summing node is stored, and while S1 stays open it is conserved whatever the plates do. Each
feedback plate is at vref (p1, p1l), on out (p2, p2l) or open, and an open plate keeps its own
charge, so its capacitor acts in series with the plate's strays to out, col and the fixed nets.
With a plate on out the OTA holds the summing node at -out/A, which gives

   out = VREF - G (Vrst - Vsig) - G Vos,   G = (Cin/Cf) / (1 + (Cin + Cf + Csum)/(A Cf))

in high gain, the same with Cf + Cf2 in place of Cf in low gain, and in a dual row first the high
gain and then, once plate2 joins out, the low gain from the same stored charge. The output is
reached through the OTA's slew rate and then a first-order settling with the time constant
1/(2 pi beta fu), where beta follows the capacitors on out in each mode. The photodiode integrates
its photocurrent with Poisson shot noise on the sense node's C(V), gets a fresh kT/C draw at each
reset, and drives the column through the follower's gain. Each reading adds the read noise of its
mode at the input, and low-gain readings take the low gain's offset. Every parameter comes from the
model bench at the corner, which simulates the blocks through the corner's models and netlists and
prints each figure with its source.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 33

   * - Parameter
     - slow_cold
     - tt
     - fast_hot
     - Source
   * - A, OTA gain over the output span (dB)
     - 79.1
     - 78.7
     - 75.2
     - OTA run, harmonic mean at 1.2, 0.8 and 0.4 V out
   * - fu, OTA unity-gain frequency (MHz)
     - 12.7
     - 11.9
     - 10.9
     - OTA run, 2 pF load
   * - OTA slew rate (V/us)
     - 4.91
     - 5.12
     - 5.29
     - OTA run, lower of rise and fall
   * - OTA input noise at 1 MHz (nV/rtHz)
     - 19.4
     - 22.6
     - 27.0
     - OTA run, printed only, because the model takes the read noise below
   * - Cin, Cf, Cf2, Csum (fF)
     - 484.0, 121.3, 181.6, 15.1
     - 420.9, 105.6, 157.9, 15.1
     - 363.5, 91.2, 136.4, 15.1
     - corner's netlist of the extracted stage and OTA
   * - plate2's strays to out, col and the rest (fF)
     - 0.23, 0.20, 18.8
     - 0.23, 0.20, 18.8
     - 0.23, 0.20, 18.8
     - corner's netlist of the extracted stage
   * - Vos, offset that S1 leaves, high and low gain (mV)
     - 2.01, 2.16
     - 2.67, 2.87
     - 3.50, 3.79
     - testlevel and testlevel_low runs
   * - Read noise at the input, high, low and dual (uV rms)
     - 154.6, 193.8, 185.0
     - 170.8, 214.3, 203.8
     - 191.1, 239.1, 226.8
     - noise run, estimate
   * - Sense node, follower gain
     - 12.39 fF, 0.853
     - 10.92 fF, 0.871
     - 9.39 fF, 0.880
     - sense run
   * - Gain against the transistors (%)
     - 0.016
     - 0.004
     - 0.004
     - model_gain row, at most 2
   * - Low gain against the transistors (%)
     - 0.026
     - 0.016
     - 0.021
     - model_gain_low row, at most 2
   * - Output step per injected charge against the transistors (%)
     - 1.33
     - 0.68
     - 0.45
     - model_charge row, at most 2

The model's gain in each mode is compared with the stage's gain from the two test levels on
transistors, and its output step for 1.8 fC at the photodiode with the charge run's. Neither
transistor figure enters the model. A dual row's low-gain reading shares all the noise drawn when
S1 opens with its high-gain reading, although the amplify-phase noise of the two samples is
independent in the circuit, so the model overstates their correlation. The model has no output
clip, and it takes each column's mismatch offset as the same in both gains.

Photon transfer curve and column offsets
----------------------------------------

Both records run on the model with the parameters of the model bench at tt, in dual rows, and
are made by ``make ptc`` and ``make columns`` outside CI. The figures below are from the run of
``make ptc columns`` on the design of this datasheet.

The photon transfer curve sweeps the photocurrent over 16 levels from 0 to 6 nA, lit from the end of
one row to the next signal sample (1.3 us), with 3000 dual rows a level and a fixed seed, and reads
both gains of every row. In each gain the variance of the held output rises with its mean by the
conversion gain at the output, over the levels inside the span. The slope gives q/C of the sense
node once the amplifier's gain and the follower's are divided out, and is compared with the value
that the same fit gives on the shot noise of the sense run's C(V), within three standard errors
of the slope. Full well is the light at which the mean output reaches the bottom of the span, and
the dynamic range is full well over the dark noise floor, in electrons. A reader of dual rows uses
the high-gain reading while it stays above 0.48 V, 10 % of full scale above the bottom of the span,
and the low-gain reading times G_H/G_L beyond it.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - High gain
     - Low gain
     - Source
   * - Conversion gain at the output, from the curve's slope (uV/e-)
     - 48.3
     - 19.1
     - model, ``make ptc``
   * - Sense node from the slope, against the same fit on the sense run (fF)
     - 11.48, 11.35
     - 11.67, 12.01
     - model, ``make ptc``
   * - Difference, and its tolerance (%)
     - 1.2, 6.6 (pass)
     - 2.8, 4.9 (pass)
     - model, ``make ptc``
   * - Dark noise floor at the output (mV rms)
     - 2.24
     - 0.90
     - model, ``make ptc``
   * - Dark noise floor (e-)
     - 46.3
     - 47.4
     - model, ``make ptc``
   * - Full well (e-)
     - 15781
     - 40551
     - model, ``make ptc``
   * - Dynamic range (dB)
     - 50.6
     - 58.7
     - model, ``make ptc``

The two gains together span 58.8 dB, the low gain's full well over the high gain's floor, and the
read switches from high to low gain at 14156 electrons (1.745 nA over the 1.3 us exposure). The
floor in electrons is nearly the same in both gains, because the pixel's reset noise, which the
model draws once a release as sqrt(kT/C) of the sense node, dominates it. Dual rows therefore add
only 0.2 dB to the low gain alone in this record. The channel's own read noise differs more:
171 uV at the column input in high gain against 214 uV in low gain at tt.

The column record draws each of 1024 columns' offsets with a fixed seed from the sigma of the
30-sample mismatch run of the testlevel bench at tt, runs 2000 dual offset and gain row pairs on
every column, and computes each column's offset in each gain by the tester procedure. The spread of
the column means less their temporal part, temporal^2/2000, is the measured fixed pattern noise,
which must lie within 20 % of the drawn spread. The columns run in eight Icarus runs of 128, four at
a time, and the record took 610 s of wall time.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - High gain
     - Low gain
     - Source
   * - Offset sigma of the mismatch run, 30 samples (uV)
     - 7.23
     - 7.23
     - extracted, testlevel bench
   * - Column fixed pattern noise, sigma of the 1024 drawn offsets (uV)
     - 7.11
     - 7.11
     - model, ``make columns``
   * - Measured fixed pattern noise (uV)
     - 7.13
     - 7.02
     - model, ``make columns``
   * - Measured spread squared and its uncertainty (uV^2)
     - 50.9, 3.2
     - 49.3, 3.2
     - model, ``make columns``
   * - Measured against drawn (%)
     - 0.4
     - -1.2
     - model, ``make columns``
   * - Temporal noise of one offset reading (uV rms)
     - 206.5
     - 217.5
     - model, ``make columns``
   * - Fixed pattern noise over temporal noise
     - 0.035
     - 0.032
     - model, ``make columns``

The fixed pattern noise is about a thirtieth of the temporal noise, far below visibility, in both
gains. The model takes each column's mismatch offset as the same in both gains, from the high-gain
mismatch run, and the low-gain run of 30 samples gives a sigma of 7.9 uV.

.. figure:: plots/ptc.png

   Variance of the held output against its mean in each gain of dual rows, real-number model at
   tt, ``make ptc`` and ``make plots``.

.. figure:: plots/columns.png

   Input offsets of 1024 columns in each gain as the tester procedure reads them, each the mean of
   2000 dual offset and gain row pairs, real-number model at tt, ``make columns`` and
   ``make plots``. The drawn offsets spread by 7.1 uV around the systematic offset of each gain,
   and the temporal noise adds about 4.6 uV to each mean.

Interface requirements
----------------------

The figures above hold for the sources and loads of the benches.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Signal
     - Source or load in the benches
   * - vdd
     - ideal source, 1.62 to 1.98 V. The powerup benches ramp it from 0 V in 10 ns with no
       operating point, vref, vtlo, vthi and both bias currents rising with it, and raise en 1 us
       later
   * - ibias
     - 5 uA from an ideal current source, counted in the power
   * - row_bias
     - 0.15 uA from an ideal current source to ground, counted in the power
   * - vref
     - 1.20 V through 200 ohm, with 20 pF on the pin
   * - vtlo, vthi
     - 0.70 V and 0.90 V, each through 200 ohm with 20 pF on the pin
   * - clk
     - 10 MHz with 1 ns edges, through 1 kohm with 20 fF on the pin
   * - en
     - 1 ns edge through 1 kohm with 20 fF, rising between clock edges
   * - test
     - through 1 kohm, settled two clock cycles before the row starts
   * - mode1, mode0
     - through 1 kohm each, settled three clock cycles before the row starts; the mode change
       bench moves both bits on the same edge
   * - col
     - 1.5 pF of column line
   * - out
     - 2 pF ADC input, which stays on out in every phase of every row, because the phase margins
       hold only with it. At cycle 47 (95 in a dual row) S1 closes while both feedback plates are
       open and the 6 pF reset-phase load is off, so the ADC input is then out's only load beside
       the OTA's own 0.5 pF. An ADC that opens its sampling switch after its sample leaves 2 pF on
       out in its place.
   * - pd
     - kit diode sky130_fd_pr__diode_pw2nd_05v5 of 10.51 um2 and 12 um perimeter (8.64 fF at the
       1.8 V reset bias of tt) in parallel with the photocurrent
   * - rst_b
     - internal row line that rises in about 0.3 us, its pull-up a copy of a 0.15 uA row bias
       current

A reference with more than 200 ohm of source impedance has not been simulated. The reset line's
slow rise is deliberate. The row driver limits its pull-up to about 0.15 uA, so the reset pfet
turns off slowly and its channel charge drains to vdd, which keeps the release step near 6 mV. A
40 ns edge left a 20 mV step at fast_hot, and a 1 ns edge left the photodiode 41 mV above vdd,
from where it leaked back through the reset pfet during the row. A shared row driver in an array
must keep the rise at about 0.3 us. The row driver takes its bias from the chip, not from a
column strip.

Shared lines of the strip
~~~~~~~~~~~~~~~~~~~~~~~~~

A chip places one strip a column and sizes its drivers and buses from the loads below. The
capacitances are from the line bench on the extracted strip, with the strip in the reset phase of a
pixel row. The charges are from the column bench on the extracted strip with the drawn pixel, and
the supply current is the average over a pixel row, the pixel's own 5 uA, the strip's 5 uA
reference and the row driver included. A control line draws C times vdd from its driver at each
rising edge. Figures are given as slow_cold, tt and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Line
     - Capacitance a strip (fF)
     - Charge a strip a row
   * - vref
     - 122.1, 117.9, 115.8
     - 0.021, 0.027, 0.025 pC over a high-gain pixel row (both feedback plates and the OTA
       input). The capacitance is that of the reset phase before cycle 11, with Cf2 on vref
       through its plate switch
   * - vtlo
     - 16.1, 15.6, 15.1
     - 0.75, 2.12, 3.22 pC returned by the column in the first offset row after a pixel row, up
       to 3.91 pC at ff with high RC and 85 C; it must settle before cycle 12
   * - vthi
     - 16.5, 16.1, 15.5
     - 1.44, 1.32, 1.20 pC over a gain row
   * - en, load, p1e, p1, p2, p1l, p2l, tlo, thi
     - 8.5 to 10.0 at every corner
     - C times vdd at each rising edge, about 18 fC
   * - vdd
     -
     - 55.0, 56.4, 59.5 uA a strip, about 29 mA for 512 strips on one edge

Layout and area
---------------

.. image:: plucol_column_layout.png

.. image:: plucol_pixel_layout.png

plucol_column is one strip 20.0 um wide and 555.3 um tall, so two strips serve two pixel columns
of 10 um, one strip at each edge of the array. The leaves are stacked from the array edge: the
injector, the column load with its 4.5 pF band limit, the stage with its capacitor array and 6 pF
reset-phase load, the OTA, and the strip's own bias generator. Every layer of a leaf lies inside
its 20 um bounding box, and the metal4 straps (vss at x 0.4 to 1.6, vdd at x 18.4 to 19.6) and the
metal5 lines run to the edges, so strips abut with no wiring. col enters at the array edge and out
leaves at the far edge on metal4. The bias lines run on metal4 tracks from the bias generator down
through the OTA and over the stage to the column load. ibias enters at the far edge on its own
track. plucol_column_pair, two strips placed side by side by a short script, passes DRC and LVS,
which shows that the edges join. ``make layout`` also writes a LEF of the strip with its pins and
the inside covered by obstructions.

The stage's array has 18 units of 50 fF in nine rows of two. From the array edge they are a row of
dummies, two rows of Cin, the two Cf units, two rows of Cin, a row of dummies, and the three Cf2
units with one dummy at the far end. Cin and Cf share one centroid, with the summing node on the
top plates. Cf2 sits beyond the ends of the col and plate lines behind a row of dummies, because
plate2 is open through most of a high-gain row and everything it couples to reaches sum through
Cf2. Its east unit bridges to its west twin, so plate2 has one line. The p1l and p2l inverters and plate2's
switches sit in a band of their own above the vdd line of the stage's switches. sum and out run up to the OTA on neighbouring metal4
tracks with a vss shield between them. The pixel is 10 um square with a 3 x 3 um photodiode window
left empty at its north-east corner. rst_b runs on metal3 along its bottom edge, the vdd and sel
lines above it, and col and vss on metal2 from edge to edge, so pixels abut in rows and columns.
The pictures are rendered by ``make pictures`` from the GDS that ``make layout`` draws.

.. list-table::
   :header-rows: 1
   :widths: 26 18 22 34

   * - Port of plucol_column
     - Layer
     - x (um)
     - y (um)
   * - vdd, vss
     - metal4
     - 18.4 to 19.6, 0.4 to 1.6
     - full height
   * - vtlo, tlo, thi, vthi
     - metal5
     - full width
     - 4.0, 7.2, 10.4 and 13.6, each 1.6 tall
   * - load
     - metal5
     - full width
     - 157.1 to 158.7
   * - p2, p1, p1e, vref
     - metal5
     - full width
     - 340.5, 343.7, 346.9 and 350.1, each 1.6 tall
   * - p1l, p2l
     - metal5
     - full width
     - 356.5 and 359.7, each 1.6 tall
   * - en
     - metal5
     - full width
     - 544.45 to 546.05
   * - col
     - metal4
     - 9.7 to 10.3
     - from the array edge at 0
   * - out, ibias
     - metal4
     - 13.3 to 13.9, 16.6 to 17.2
     - at the far edge, 555.3

The areas are the ``CELL.area_um2`` figures of ``signoff run signoff/plucol_column.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cell
     - Area (um2)
   * - plucol_pixel
     - 100 (10.0 x 10.0 um)
   * - plucol_inject
     - 388 (20.0 x 19.4 um)
   * - plucol_colload
     - 2802 (20.0 x 140.1 um)
   * - plucol_sc
     - 5456 (20.0 x 272.8 um)
   * - plucol_ota
     - 1628 (20.0 x 81.4 um)
   * - plucol_core
     - 7084 (20.0 x 354.2 um)
   * - plucol_bias
     - 832 (20.0 x 41.6 um)
   * - plucol_column
     - 11106 (20.0 x 555.3 um)
   * - plucol_column_pair
     - 22212 (40.0 x 555.3 um)
