plucol datasheet
================

plucol is one column readout channel for a CMOS image sensor on SKY130. A 3T pixel drives the column
line, and a capacitive-feedback amplifier takes the difference between the pixel's signal level and
its reset level (delta double sampling). The OTA offset is stored on Cin and Cf during the reset
phase, so the held output is

   out = VREF - (Cin/Cf) (Vrst - Vsig)

with Cin = 400 fF and Cf = 100 fF (gain 4) and no offset term to first order. The follower's
threshold cancels in the difference. The 3T pixel's reset kTC noise is not removed, because the
reset level is read after the signal level and comes from a new reset (see Greig, Development of
CMOS Active Pixel Sensors, section 3.5.6).

The OTA and the double sampling stage are drawn in Magic, and every bench simulates their
capacitance extractions. The pixel, column load, injector and bias are simulated from their
schematics with estimated wire loads. The figures below come from ``signoff run
signoff/plucol.toml`` and ``signoff run signoff/plucol_core.toml``, the runs that ``make test``
makes, in the closing run on a clean clone.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - plucol_pixel
     - pfet_01v8 hard reset, nfet_01v8_lvt follower (W/L 2), nfet_01v8_lvt row select (W/L 67)
   * - plucol_colload
     - cascoded nfet_01v8 sink of 5 uA (W 5.35, L 8), cascode gate switched off by LOAD, and 4.5 pF
       of MIM that band-limits the column
   * - plucol_inject
     - two lvt transmission gates (nfet W 4, pfet W 8), column to VTLO or VTHI
   * - plucol_ota
     - folded cascode, lvt NMOS input pair, 20 uA tail, 2 x 15 uA fold, 0.5 pF on out
   * - plucol_sc
     - 4 Cin and 1 Cf units of cap_mim_m3_1, 4 dummy units, S1 opening over about 30 ns with a
       half-size dummy on the out side, Cf plate switches, a 6 pF load switched onto out during P1,
       local clock inverters
   * - plucol_core
     - plucol_ota and plucol_sc, drawn as one block with the wires between them
   * - plucol_bias
     - wide-swing cascode bias from the bench current, off while en is low
   * - plucol_channel
     - all of the above, row drivers (the reset line rises in about 40 ns) and the sequencer (SPICE)
   * - plucol_seq
     - row sequencer (SystemVerilog)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - col
     - inout
     - column line, 1.5 pF
   * - pd
     - inout
     - photodiode node of the pixel
   * - ibias
     - in
     - bias current, 5 uA into the IP
   * - vref
     - in
     - 1.20 V reference, the dark output
   * - vtlo, vthi
     - in
     - test levels, 0.70 V and 0.90 V
   * - out
     - out
     - held output into the 2 pF ADC input
   * - clk
     - in
     - row clock, 10 MHz
   * - en
     - in
     - enable, and the sequencer's asynchronous reset
   * - test
     - in
     - test mode, sampled at cycle 0 of each row

Row timing
----------

A row is 48 cycles of clk (4.8 us). Every control is a register output and changes on a rising
edge of clk. After en rises, a wake count of 20 cycles lets the bias settle, and row 0 starts on
the 21st rising edge. While en is low every output is low, so every switch is open, the column
sink is off and the photodiode is held in reset.

.. list-table::
   :header-rows: 1

   * - Output
     - Pixel row
     - Offset row
     - Gain row
   * - sel, load
     - high 0 to 46
     - low
     - low
   * - rst_b
     - low 15 to 24, and low 0 to 4 in the first pixel row after the wake or a test row
     - low
     - low
   * - p1e
     - high 0 to 11
     - same
     - same
   * - p1
     - high 0 to 12
     - same
     - same
   * - p2
     - high 14 to 46
     - same
     - same
   * - tlo
     - low
     - high 0 to 46
     - high 0 to 14
   * - thi
     - low
     - low
     - high 16 to 46

The ADC samples out late in cycles 25 to 46. Test rows alternate offset, gain, offset and so on. The
first test row after enable or after any pixel row is always an offset row. The photodiode stays in
reset through test rows. In the first pixel row after the wake or a test row it is released at
cycle 5, once the select is up and the column has settled, so that its reset level is set as in
every other pixel row. Such a row integrates light from cycle 5 to cycle 11.

Tester procedure
----------------

1. Hold test high for two rows. The first is the offset row and gives V0, the second is the gain
   row and gives V1, each read from out at the end of the row.
2. gain = (V0 - V1)/(VTHI - VTLO).
3. Input offset = (VREF - V0)/gain.

After any pixel row the next test row is an offset row again, so every run of test rows starts with
V0.

Results
-------

Rows marked extracted are from benches in which plucol_ota and plucol_sc are capacitance
extractions of their layouts. The core rows are from the core bench on the extraction of the whole
plucol_core assembly, with the wires between the two cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Gain error (%)
     - 3
     - 0.77
     - 0.67
     - 0.92
     - extracted, testlevel bench
   * - Offset sigma at the input, 30 samples (uV)
     - 100
     - 7.8
     -
     -
     - extracted, testlevel bench
   * - Systematic input offset (mV)
     -
     - 2.75
     - 2.08
     - 3.56
     - extracted, testlevel bench
   * - Settling to 0.1 % of 0.8 V into 2 pF (ns)
     - 1000
     - 504
     - 497
     - 551
     - extracted, testlevel bench
   * - Core gain error (%)
     - 3
     - 0.81
     - 0.71
     - 1.04
     - extracted core, core bench
   * - Core systematic input offset (mV)
     - 5
     - 2.80
     - 2.10
     - 3.65
     - extracted core, core bench
   * - Core settling (ns)
     - 1000
     - 511
     - 494
     - 558
     - extracted core, core bench
   * - Clock coupling onto the summing node (fF)
     - 0.2
     - 0.090
     -
     -
     - extracted core, coupling bench
   * - Nonlinearity (% of full scale)
     - 0.5
     - 0.003
     - 0.004
     - 0.004
     - extracted, linearity bench
   * - Read noise at the input, estimate (uV rms)
     - 250
     - 172
     - 156
     - 192
     - extracted, noise bench
   * - Reset-phase margin (degrees)
     - 60
     - 86.4
     - 87.7
     - 85.7
     - extracted, stability bench
   * - Amplify-phase margin, worst of three output levels (degrees)
     - 60
     - 87.9
     - 87.5
     - 88.1
     - extracted, stability bench
   * - Power (uW)
     - 270
     - 105
     -
     -
     - extracted, power bench
   * - Bias start-up (us)
     - 2
     - 0.27
     - 0.28
     - 0.26
     - extracted, wake bench

The systematic offset comes from S1's gate overlap as its gate rises. It is the same in every
column and is part of V0 in the tester procedure, so the dark output sits 8 to 15 mV below VREF.

The gain error is about 0.5 % larger on the extraction than on the schematic. Most of it is the
0.75 fF between sum and out, which sits across Cf and is mainly the coupling between S1's own
source and drain strips.

The read noise is an estimate from .noise spectra weighted by the double sampling, plus the sampled
kT/C of Cin and Cf, which stands in for S1's own noise. At typical its parts are 114 uV of kT/C,
84 uV of OTA noise frozen when S1 opens, 78 uV from the column line and 59 uV from the amplify
phase. The pixel's reset kTC is not in it.

Layout
------

.. image:: plucol_core_layout.png

plucol_core holds the double sampling stage on the west and the OTA on the east, with the summing
node and out crossing a 4 um gap on metal2. In the stage, the 6 pF reset-phase load fills the
north-west, and the 3 x 3 array of 100 fF units (Cf in the centre, the four Cin units on its sides
and dummies at the corners) sits in a vss metal3 ring east of it. The summing node runs on the
units' top plates in metal4, and every active unit carries the same four metal4 arms, so Cf and
each Cin see the same fringe. The clock inverters sit at the far west, and their outputs run on
metal3 under the array ring. S1 and its out-side dummy sit at the east edge next to the ports. In
the OTA, the eight input pair fingers form one row A B B A B A A B with a dummy at each end, and
the fold sources, mirror pair and tail units are interdigitated with dummies at both ends. The
picture is made by ``make pictures`` from the GDS that ``make layout`` draws.

Area
----

Areas are the ``CELL.area_um2`` figures of ``signoff run signoff/plucol_core.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - plucol_ota
     - 2648 (66.2 x 40.0 um)
   * - plucol_sc
     - 7781 (100.4 x 77.5 um)
   * - plucol_core
     - 13904

The pixel, column load, injector and bias are not drawn.
