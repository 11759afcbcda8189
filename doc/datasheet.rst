RUNAB analog observation port
=============================

RUNAB routes one of four baseband nodes of a 2.4 GHz transceiver (I, Q, detector and bias
monitor) to an analog pad, so that the baseband can be watched at bring-up and in production
test without being distorted. A 4:1 mux of T-switches feeds a two-stage Miller op amp wired as
a unity-gain follower, with its Miller capacitor returned through a cascode of the first
stage's mirror (indirect compensation). The follower drives the pad through an rppd series
resistor, and gate-off clamps sit on the pad. A mirror fed from a 10 uA reference biases the
op amp, and a decoder of hv CMOS gates turns the select and enable pins into break-before-make
switch drives and the buffer's power-down. Every transistor is sg13_hv MOS on IHP SG13G2, Cc
is a cap_cmim, the series and bias resistors are rppd, and the resistor on M6's gates is
rhigh. The port is one drawn macro, 215.5 x 238.5 um, with its LEF. The last section gives
the second IP, runab_iq, which observes a whole differential I/Q pair on two pads.

.. code-block:: text

    in0..in3 --> runab_mux --> mux_out --> runab_opamp (follower) --> out --> runab_pad --> pad
                    ^                           ^ pbias, pd
    sel1 sel0 en --> runab_ctrl                 iref --> runab_bias

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - in0, in1, in2, in3
     - input
     - observed nodes, 0.3 to 1.5 V, each from a 2 kOhm source
   * - sel1, sel0
     - input
     - channel number (3.3 V CMOS levels), ignored while en is low
   * - en
     - input
     - high enables the port. A weak pull-down disables the port when the pin is not driven.
   * - iref
     - input
     - 10 uA reference current into the pin, sunk while enabled and released while disabled
   * - pad
     - output
     - buffered copy of the selected input, high impedance while disabled
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

The channel follows sel1 and sel0 as a binary number (sel1 = 0 and sel0 = 1 selects in1).
While en is low every series switch is open, every shunt is closed, the op amp and its bias
are powered down and the iref pin is released.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 85 C
   * - input level
     - 0.3 to 1.5 V, 2 kOhm source
   * - reference current
     - 10 uA from a source on vdd
   * - load
     - 7.5 pF in parallel with 100 kOhm to 1.5 V

Every figure below was simulated at the four corners of the specification: tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C), with the worst-case
passives at the slow corners and the best-case passives at ff_cold.

Results
-------

The figures of this table come from ``signoff run signoff/runab.toml`` as ``make check`` runs
it in ``.ci/run`` on a fresh clone. The benches of the whole port (THD, isolation, supply,
disabled, function and select) simulate the macro extracted flat, wiring between the leaves
included (source: extracted macro). The gain and phase margin break the follower's loop, so
their bench simulates the op amp, the bias and the pad stage extracted from their own
layouts, with the wiring of the macro outside them added as capacitors of the values that its
flat extraction gives (source: extracted leaves, see Layout). The model rows simulate the
fitted model, whose parameters come from runs of the same extracted leaves at the same corner
(source: model). The disabled rows are taken at 85 C at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - THD, 1 Vpp at 1 MHz centred at 0.9 V (dBc)
     - -60
     - -86.3
     - -86.0
     - -83.3
     - -84.0
   * - THD, centred at 0.8 V (dBc)
     - -60
     - -84.4
     - -84.4
     - -86.1
     - -82.3
   * - THD, centred at 1.0 V (dBc)
     - -60
     - -86.3
     - -84.7
     - -79.9
     - -85.7
   * - open-loop DC gain, input at 0.9 V (dB)
     - 66
     - 82.2
     - 83.4
     - 82.0
     - 82.2
   * - open-loop DC gain, input at 0.3 V (dB)
     - 66
     - 76.3
     - 77.9
     - 74.6
     - 77.3
   * - open-loop DC gain, input at 1.5 V (dB)
     - 66
     - 84.4
     - 85.9
     - 84.2
     - 84.3
   * - follower phase margin on the load (deg)
     - 55
     - 68.6
     - 73.1
     - 72.6
     - 63.7
   * - off-channel isolation at 10 MHz (dB)
     - 60
     - 99.6
     - 101.3
     - 96.9
     - 103.0
   * - supply current, enabled (mA)
     - 1.2
     - 0.936
     - tt only
     - tt only
     - tt only
   * - supply current, disabled, 85 C (uA)
     - 1
     - 0.006
     - 0.005
     - 0.005
     - 0.013
   * - pad leakage, disabled, 85 C (nA)
     - 100
     - 19.3
     - 12.3
     - 12.3
     - 27.7
   * - settled pad error, each channel in turn (mV)
     - 10
     - 0.74
     - 0.96
     - 0.86
     - 0.60
   * - pad's rise past the higher of its level and 1.5 V after a disable (mV, project row)
     - 100
     - 15.7
     - 10.7
     - 17.6
     - 13.8
   * - break-before-make gap on a select change (ns)
     - 0
     - 32.0
     - 39.1
     - 49.6
     - 19.4
   * - model unity-gain frequency against the transistors (%)
     - 15
     - 2.48
     - 1.11
     - 3.08
     - 1.82
   * - model SFDR, 1 Vpp at 5 MHz (dB, stretch)
     - 66
     - 75.3
     - 73.6
     - 73.2
     - 74.9

The input offset sigma over 30 fixed-seed mismatch samples at tt is 1.41 mV against a
limit of 3 mV, and the worst settled pad error over 30 samples of the whole port at tt is
5.68 mV (sample 2) against 10 mV. The op amp core's added pull-up changed the netlist that
the samples are drawn over, so both differ from the runs before it (1.47 and 5.00 mV). Both
stretch rows, THD (-70 dBc) and the model's SFDR (66 dB), are met at every corner.

Error budget
------------

Offset
~~~~~~

The offset bench holds the follower at 0.9 V from the 2 kOhm source and prints the
difference between the op amp output and the source. The offset row takes 30 fixed-seed
mismatch samples at tt with the extracted leaves. A 30-sample sigma is itself uncertain by
about 13 %, so ``make offset-300`` runs the same bench with 300 samples.

.. list-table::
   :header-rows: 1

   * - Estimate at tt
     - Sigma (mV)
     - Source
   * - offset row, 30 samples
     - 1.41
     - ``signoff run signoff/runab.toml``, extracted leaves
   * - 300 samples
     - 1.72
     - ``make offset-300``, extracted leaves with the estimated wire loads, before the macro
       was drawn
   * - hand, from the kit's threshold mismatch
     - 1.83
     - ``make sizing``: 4.5 mV·um (pmos) and 7 mV·um (nmos) a device, the mirror's share
       scaled by gm3/gm1

By hand the pair gives 0.52 mV and the mirror 1.19 mV a device, so the mirror, which carries
120 uA a side in 43 um², sets most of the offset. The mean of the row's 30 samples is
-0.25 mV, the systematic offset plus the mean of the draws. The cascodes hold M3 and M4
at the same drain voltage, which keeps the systematic part small without tying M5's size to
M4's.

The settled pad error of the function bench adds the series resistor against the 100 kOhm
load and the finite loop gain, and stays below 1.0 mV without mismatch at every corner. The
worst of 30 mismatch samples of the flat macro is 5.68 mV.

Distortion
~~~~~~~~~~

Each part was run alone at ss_hot, where the loop gain at 2 MHz is lowest, with the extracted
leaves and the macro's wiring (``make datasheet``, which runs ``signoff sim
datasheet/runab_datasheet.toml thd_mux thd_buffer --corner ss_hot``). The mux alone drives a
linear load equal to the input capacitance of the follower, which the buffer run measures at
1 MHz as 128.0 fF with the macro's wiring on mux_out, less the 22.1 fF of that wiring that the
drawn mux carries itself. The buffer alone is driven from the 2 kOhm source straight into its
input. The whole port is the thd bench of ``signoff run signoff/runab.toml`` on the flat
macro.

.. list-table::
   :header-rows: 1

   * - Part at ss_hot, 1 Vpp, 1 MHz, centred at 0.9 V
     - HD2 (dBc)
     - HD3 (dBc)
     - THD (dBc)
   * - mux alone, at mux_out
     - -90.5
     - -88.1
     - -85.7
   * - buffer alone, at the pad
     - -92.5
     - -98.3
     - -91.5
   * - shares added as amplitudes
     - -85.4
     - -85.8
     - -82.6
   * - whole port, at the pad
     - -87.4
     - -85.8
     - -83.4

With the cascode-compensated core the mux carries most of the distortion, and the buffer
alone lies 6 dB below it. The whole port is 0.8 dB better than the sum of the shares, so the
terms are not quite in phase. The plan budgeted -76 dBc for the mux and -70 dBc for the
buffer. The pad stage is inside the buffer's run.

The mux's own configuration loads the mux with the follower itself rather than with a linear
capacitance, so the pair's input capacitance moves with the signal there. That row, mux_thd,
gives -81.4 dBc at ss_hot (HD2 -83.0 dBc, HD3 -87.1 dBc) and -85.2 to -90.9 dBc at the other
corners against the mux's budget of -76 dBc (``signoff run signoff/runab_mux.toml``, extracted
mux, follower on its schematic, the macro's wiring outside the mux as capacitors). The 4.3 dB
between the two mux figures is the share of the follower's nonlinear input capacitance, which
the whole port's thd bench contains as well.

Noise
~~~~~

Noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its
devices are silent in a transient run. The noise bench selects in1, drives it from 2 kOhm and
refers the noise at the loaded pad to the source (``make datasheet``, which runs ``signoff sim
datasheet/runab_datasheet.toml noise`` at the four corners, extracted macro). The same bench
checks that the rppd resistors make thermal noise. A lone rppd of about 1.1 kOhm gives
1.000 to 1.001 times the density of an ideal resistor of the same value at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input-referred density at 1 MHz (nV/rtHz)
     - Pad density at 1 kHz (nV/rtHz)
     - Pad noise, 100 Hz to 60 MHz (uV rms)
   * - tt
     - 11.6
     - 190
     - 90.0
   * - ss_cold
     - 10.0
     - 167
     - 76.2
   * - ss_hot
     - 13.3
     - 216
     - 108.4
   * - ff_cold
     - 9.7
     - 159
     - 72.3

The 2 kOhm source alone gives 5.8 nV/rtHz at 27 C, and the rest comes from the mux, the op
amp and its bias. Flicker noise dominates at low frequency: the density at 1 kHz is about
sixteen times that at 1 MHz, against eleven times on the Miller core, whose pair had twice
the gate area.

Compensation
------------

Cc runs from out into xb, the source of the cascode M4C in the mirror's output branch, so its
current reaches the first stage's output through the cascode (indirect Miller compensation).
The second pole then sits at gm5·Cc/(C1·CL) rather than near gm5/(C1 + CL), and a short M5
(0.5 um) keeps C1 small. ``make sizing`` prints the two-pole values from the gm/ID tables at
27 C.

.. list-table::
   :header-rows: 1

   * - Method
     - Cc (pF)
     - GBW (MHz)
     - p2 (MHz)
   * - two poles, 65 deg, C1 = 0.49 pF, CL' = 8.23 pF
     - 0.97
     - 141
     - 301
   * - loop bench, 60 deg and more at ff_cold
     - 1.26
     - 108
     - 392

The two-pole value leaves out the mirror's pole (about 410 MHz by hand) and the wiring, which
take the rest of the margin, so the loop bench needs the larger Cc. The same Cc returned into
the first stage's output, as in a plain Miller stage, would put p2 at 105 MHz. The drawn
capacitor is a cap_cmim of 29 x 29 um. The cascode bias vcn comes from one pbias unit (MB0)
into a 2/2 um diode (MB1) and holds M3 and M4 at 0.36 to 0.42 V over the corners, on the
schematic.

Load range
~~~~~~~~~~

``make load-sweep`` runs the loop bench with the pad loaded by 0.1 to 100 pF in parallel with
the 100 kOhm, at the four corners and the three input levels of the loop bench, extracted
leaves with the estimated wire loads, before the macro was drawn. At 7.5 pF the macro's wiring
leaves the phase margin within 0.1 deg of the table (Results). The table gives the phase
margin with the input at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - tt (deg)
     - ss_cold (deg)
     - ss_hot (deg)
     - ff_cold (deg)
   * - 0.1
     - 85.0
     - 86.3
     - 87.8
     - 81.2
   * - 1
     - 82.6
     - 84.4
     - 85.8
     - 78.3
   * - 3
     - 76.9
     - 79.9
     - 80.9
     - 71.7
   * - 7.5
     - 68.5
     - 73.0
     - 72.5
     - 63.7
   * - 15
     - 65.5
     - 70.4
     - 68.4
     - 62.2
   * - 30
     - 67.4
     - 72.0
     - 69.2
     - 65.4
   * - 50
     - 70.5
     - 74.4
     - 71.9
     - 68.8
   * - 100
     - 74.5
     - 77.3
     - 75.8
     - 72.8

The phase margin stays above 55 deg over the whole range from 0.1 to 100 pF at every corner,
with its lowest point, 62.2 deg, at 15 pF and ff_cold. Above about 15 pF the series resistor
and the load add a zero that gives the margin back. With the input at 0.3 V and at 1.5 V the
lowest margin is 61.9 deg, at 15 pF with the input at 0.3 V and ff_cold.

Enable and channel changes
--------------------------

While the port is disabled the board load holds the pad at 1.5 V. On enable M6's gates follow
pbias through Rg6, so M6 turns on after the first stage holds M5, and the pad falls from
1.5 V to in0 (0.3 V), after rising by at most 5 mV with 7.5 pF and 23 mV with 1 pF. It
undershoots in0 by up to 0.11 V with a light load. A channel change in the function bench
moves the pad by 0.4 V. The figures at 7.5 pF come from the function bench in ``signoff run
signoff/runab.toml`` on the flat macro, each beside the figure of the leaves extracted one by
one with estimated wire loads that it replaces (the same bench before the macro was drawn).
Those over the load come from ``make load-sweep`` on the leaves extracted one by one, before
the macro was drawn.

.. list-table::
   :header-rows: 1

   * - Corner, 7.5 pF
     - Pad peak on enable (V)
     - Lowest pad on enable (V)
     - Enable to 1 mV of in0 (ns)
     - Select change to 1 mV of the new input (ns)
   * - tt
     - 1.502 (1.502)
     - 0.243 (0.243)
     - 278 (275)
     - 87 (86)
   * - ss_cold
     - 1.503 (1.503)
     - 0.239 (0.239)
     - 274 (271)
     - 90 (89)
   * - ss_hot
     - 1.501 (1.502)
     - 0.262 (0.262)
     - 323 (321)
     - 116 (115)
   * - ff_cold
     - 1.505 (1.505)
     - 0.230 (0.231)
     - 246 (243)
     - 63 (63)

The figure in brackets is that of the leaves extracted one by one.

.. list-table::
   :header-rows: 1

   * - Load, over the four corners
     - Pad peak on enable (V)
     - Lowest pad on enable (V)
     - Enable to 1 mV of in0 (ns)
     - Select change to 1 mV (ns)
   * - 1 pF
     - 1.514 to 1.523
     - 0.194 to 0.261
     - 237 to 321
     - 51 to 107
   * - 7.5 pF
     - 1.502 to 1.505
     - 0.231 to 0.262
     - 243 to 321
     - 63 to 115
   * - 30 pF
     - 1.500 to 1.501
     - 0.267 to 0.278
     - 246 to 324
     - 88 to 143
   * - 100 pF
     - 1.500
     - 0.301
     - 235 to 332
     - 161 to 213

The select bench runs every one-bit and two-bit select change and prints how far the pad goes
beyond the two levels of a change. The pad is not monotonic during a change. While the old
channel is off and the new one not yet on, mux_out floats and takes the gate charge of the
switches, so on an upward change the pad first dips below the lower level. At the end of an
upward change it overshoots the new level for about 5 ns, because the output stage limits the
rising slew and the first stage has to recover from it. Downward changes do not overshoot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Below the lower level (mV)
     - Above the higher level (mV)
     - Pad range during changes (V)
   * - tt
     - 183 (167)
     - 257 (255)
     - 0.187 to 1.734 (0.196 to 1.734)
   * - ss_cold
     - 189 (168)
     - 226 (225)
     - 0.176 to 1.725 (0.185 to 1.725)
   * - ss_hot
     - 155 (136)
     - 253 (252)
     - 0.208 to 1.743 (0.217 to 1.742)
   * - ff_cold
     - 231 (217)
     - 249 (247)
     - 0.151 to 1.727 (0.159 to 1.727)

The figures come from the select bench in ``signoff run signoff/runab.toml`` on the flat
macro, and those in brackets from the same bench on the leaves extracted one by one. On the
macro the pad dips 14 to 21 mV further on an upward change. The estimate had put 40 fF on
mux_out, where the macro's wiring between the leaves adds 1.0 fF, so the gate charge that
lands on mux_out while it floats moves it further.

The select bench also times the break-before-make order of the switch drives as the macro
wires them, from the decoder's outputs at the mux's gates, where a switch counts as on once
its gate is 0.4 V past the rail that turns it off. The decoder's own configuration times the
drawn decoder on the drawn mux alone with a step of 0.25 ns against the select bench's 1 ns
(``signoff run signoff/runab_ctrl.toml``, row ctrl_gap). At every corner the peak current in
any source resistor stays at or below 133 uA and mux_out at or above 0.15 V during a change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest gap, flat macro (ns)
     - Smallest gap, decoder on the mux alone (ns)
     - Off-channel isolation at 10 MHz, flat macro (dB)
     - Off-channel isolation, leaves extracted one by one (dB)
   * - tt
     - 32.0
     - 31.5
     - 99.6
     - 99.6
   * - ss_cold
     - 39.1
     - 38.7
     - 101.3
     - 101.3
   * - ss_hot
     - 49.6
     - 49.5
     - 96.9
     - 96.9
   * - ff_cold
     - 19.4
     - 19.0
     - 103.0
     - 103.0

The isolation bench runs on the flat macro in ``signoff run signoff/runab.toml``. Its figures
equal those of the leaves extracted one by one to 0.1 dB, because the off channel's path runs
through the mux alone.

On disable pd grounds M5's gate and pdb pulls pbias6, the gates' side of Rg6, to vdd through
a 10/0.4 um PMOS of its own (XMPU6), so M5 and M6 let go of out within a few nanoseconds and
the pad returns to the board's 1.5 V on its 100 kOhm. The function bench disables once from
in3 (pad at 1.5 V) and once from in0 (0.3 V), and prints the pad's highest and lowest level in
the 0.8 us after each. The project row disable_rise holds the highest at most 0.1 V above the
higher of the level before and 1.5 V at every corner. Figures from the function bench in
``signoff run signoff/runab.toml`` (source: extracted macro):

.. list-table::
   :header-rows: 1

   * - Corner
     - From 1.5 V: highest, lowest (V)
     - From 0.3 V: highest, lowest (V)
     - Rise past the bound (mV, at most 100)
   * - tt
     - 1.516, 1.462
     - 1.012, 0.299
     - 15.7
   * - ss_cold
     - 1.511, 1.462
     - 1.021, 0.301
     - 10.7
   * - ss_hot
     - 1.518, 1.462
     - 1.018, 0.299
     - 17.6
   * - ff_cold
     - 1.514, 1.466
     - 1.007, 0.291
     - 13.8

From 0.3 V the pad rises along the board load alone and reaches about 1.0 V by the end of the
window. Before the pull-up, on the same flat macro, the pad rose to 2.82 V at tt and 2.98 V at
ss_hot from 1.5 V, and to 2.06 V at ss_hot from 0.3 V (design notes, Power-down of the output
sources).

Model
-----

The follower model (``model/runab_follower.va``, compiled with OpenVAF) is a tanh-limited
transconductor into the first pole, a second pole and a smooth clamp between the fitted output
limits. Four terms give it the distortion of the transistors. The tail current moves with
the input common mode by a second-order and a third-order coefficient, which the loop does not
suppress. A tail node follows the common mode and its capacitance takes C·dV/dt from the
pair's current, which gives an HD2 that grows about as the square of the frequency. An input
error in the square of the common mode (e2) gives an HD2 that the loop leaves flat in
frequency. A cubic term in the limit sets its shape from a square-law pair through a pair in
weak inversion to twice the tanh's cubic, which lumps in the cubic of the stages after the
pair.

The model bench (``python3 -m runab.model``) runs the extracted op amp with its bias, pad stage
and load at the corner that it is given, with the macro's wiring outside those leaves as
capacitors. It fits the poles and DC gain from the loop gain, the current limit from a 0.3 to
1.5 V step, the output limits from a DC sweep, and the distortion terms from a 1 MHz and a
5 MHz tone, then simulates the fitted model. e2 follows from the two HD2 levels alone: the
common-mode terms give an HD2 that rises at least in proportion to the frequency, so where the
transistors' HD2 rises by less from 1 to 5 MHz, the rest is a flat share, and elsewhere e2 is
zero. The other four terms are fitted. Where the
distortion terms cannot bring HD2 and HD3 within 0.5 dB of the transistors' at both tones,
the bench still prints the loop and slew figures, and no figure of the tones or of the long
record. ``signoff run signoff/runab.toml`` runs this bench at the four corners. The figures
below and the fitted parameters after them come from one run of it,
``signoff sim signoff/runab.toml model --corner tt,ss_cold,ss_hot,ff_cold`` on commit
fcf3fb5 (source: model against extracted leaves).

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF, transistors (MHz)
     - UGF, model (MHz)
     - Slew rate rising, falling, transistors (V/us)
     - HD2, HD3 at 1 MHz (dBc)
     - HD2, HD3 at 5 MHz (dBc)
     - SFDR, model record at 5 MHz (dB)
   * - tt
     - 98.0
     - 95.5
     - 64.3, 184.9
     - -90.7, -103.4
     - -75.3, -95.0
     - 75.3
   * - ss_cold
     - 99.3
     - 98.2
     - 61.9, 171.9
     - -89.1, -104.0
     - -73.6, -96.5
     - 73.6
   * - ss_hot
     - 81.7
     - 79.2
     - 62.4, 164.7
     - -92.5, -98.3
     - -73.2, -87.9
     - 73.2
   * - ff_cold
     - 118.4
     - 116.3
     - 66.2, 210.8
     - -87.9, -108.5
     - -74.9, -102.1
     - 74.9

The fit holds at every corner, so the harmonics at 1 and 5 MHz are those of the transistors
and of the model alike, within 0.01 dB, since the fit sets them there. The model's 64-period
record at 5 MHz has its largest spur at HD2 (10 MHz), and its SFDR meets the stretch row's
66 dB with 7.2 to 9.3 dB to spare.

At tt, ss_cold and ss_hot the extracted core's HD2 rises by 15.4 to 19.3 dB from 1 to 5 MHz,
and e2 is zero. At ff_cold it rises by only 12.9 dB, less than in proportion to the frequency,
and e2 is 7.6e-5 /V; without it the fit stopped 0.54 dB from both tones and the model gave no
SFDR there. e2 is a stand-in fitted to two tones, not the mechanism of the transistors. In
DC sweeps at ff_cold, made once outside CI, the transistors' static HD2 is -114.5 dBc while
e2 gives -94.3 dBc of the opposite sign, so below 1 MHz the model's HD2 at ff_cold levels off
near -94 dBc where the transistors' keeps falling. The model's long records are read at
5 MHz, where the fit holds.

The fitted parameters at each corner are those that the same run wrote into ``model.json`` in
each corner's run folder, rounded to five significant digits and in the units of a ``.model``
card. g2 is not fitted and stays at its default of 1 mS, since it only scales the second
node's current.
The defaults in ``model/runab_follower.va`` are not a fit to any corner, so a simulation of
the model sets the corner's row on its ``.model`` card, as the model bench's decks do
(``benches/model/follower_tone.sp``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gm1 (S)
     - 1.2518m
     - 1.2562m
     - 1.014m
     - 1.5795m
   * - imax (A)
     - 243.01u
     - 227.94u
     - 223.96u
     - 270.1u
   * - r1 (Ohm)
     - 10.319Meg
     - 11.834Meg
     - 12.347Meg
     - 8.185Meg
   * - c1 (F)
     - 1.95p
     - 1.95p
     - 1.95p
     - 1.95p
   * - f2 (Hz)
     - 252.8Meg
     - 328.1Meg
     - 261.39Meg
     - 243.44Meg
   * - vmin (V)
     - 9.2729m
     - 7.0963m
     - 12.193m
     - 6.824m
   * - vmax (V)
     - 3.2932
     - 2.9957
     - 2.9921
     - 3.5943
   * - vsoft (V)
     - 25m
     - 25m
     - 25m
     - 25m
   * - vcm0 (V)
     - 0.9
     - 0.9
     - 0.9
     - 0.9
   * - k2 (1/V)
     - 0.011736
     - 0.01419
     - 0.0073839
     - 0.018171
   * - k3 (1/V^2)
     - -0.011589
     - -0.010731
     - -0.017164
     - -0.0078173
   * - ctail (F)
     - 55.863f
     - 68.528f
     - 86.371f
     - 1.4575e-20
   * - a3
     - 0.060115
     - 0.11721
     - -0.033773
     - 0.11338
   * - e2 (1/V)
     - 0
     - 0
     - 0
     - 7.6227e-05

Decoder logic
-------------

On the port the decoder is the hv gate netlist ``cells/runab_ctrl.spice``, because the kit has
no 3.3 V standard cells. ``rtl/runab_ctrl.sv`` holds its decode and power-down function as a
reference, with the select inputs gated by en, and carries no break-before-make timing.

.. list-table::
   :header-rows: 1

   * - en
     - sel1, sel0
     - gn3..gn0
     - gp3..gp0 and sh3..sh0
     - pd, pdb
   * - 0
     - any
     - 0000
     - 1111
     - 1, 0
   * - 1
     - k
     - bit k set
     - bit k clear
     - 0, 1

The logic bench (``make logic``) runs the RTL in Icarus against a truth table kept apart from
it (``tests/cases/runab_ctrl_truth.mem``), at every input combination and every change between
two of them, and first drives en low with each select pin unknown, floating, low and high.
It gives 0 failures in 128 checks and no unknown output.

``flow/run.py`` (``make flow``) takes the same RTL through the kit's stock OpenROAD flow to a
routed block of 28 cells in a 240 x 240 um die. The port has no clock, so the constraints time
the input-to-output paths against a 10 ns virtual clock with 3 ns of input and 3 ns of output
delay, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the core cells with a
5 % derate. The worst setup slack is 3.03 ns and the worst hold slack 6.14 ns, with 0
routing and antenna violations (run: ``signoff run signoff/runab.toml``, flow bench).

Layout
------

The port is drawn as one macro by ``layout/runab.py``, which reads the five leaves' GDS files,
places them, draws straight wiring between them and writes the macro's LEF (CLASS BLOCK, every
pin on its own metal, the rest under OBS). ``signoff run signoff/runab_port.toml`` finds it
DRC clean and LVS matched against ``cells/runab.spice``, its LEF true of the layout, and its
THD on the flat extraction -83.4 dBc at ss_hot, the worst corner, against -60 dBc.

.. image:: figures/runab_layout.png

The macro is 215.5 x 238.5 um (51397 um²). A vss ring on the outside and a vdd ring inside
it, each 3 um wide, run in Metal3 on the north and south sides and in Metal4 on the west and
east sides, with straps into every leaf. The decoder sits in the south-west corner inside a
ring of ptap1 substrate ties, and the mux above it on the west edge, its gate inputs facing
the decoder's outputs across a channel of Metal5 tracks, one a drive at a 1 um pitch. The op
amp sits east of the mux at the height of its input, so mux_out is a 13 um Metal4 line
straight from the mux's output column to the pair's inp column, clear of the switch drives
and the inputs. The bias sits east of the decoder, outside the tie ring, with pbias on a
Metal5 track west and a Metal4 column up into the op amp's pbias line. The pad stage sits in
the op amp's corner above Cc, fed from out by a 2 um Metal4 line, and its 5 um Metal2 pad line
leaves on the east edge. Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
   * - in0, in1, in2, in3
     - west
     - Metal2, 0.8 um
   * - pad
     - east
     - Metal2, 5 um
   * - sel1, sel0, en
     - south
     - Metal4, 0.3 um
   * - iref
     - south
     - Metal4, 0.4 um
   * - vss
     - outer ring
     - Metal3 and Metal4, 3 um
   * - vdd
     - inner ring
     - Metal3 and Metal4, 3 um

The flat extraction carries 2155 fF of wiring capacitance, against 1974 fF in the five leaves
extracted alone. ``make wiring`` splits each net between the leaves into the part drawn in
the leaves and the part that the macro adds. The benches that instantiate a leaf alone (loop,
offset, thd_buffer and the model bench with the op amp, bias and pad stage extracted, and
the mux's own benches) take the macro's wiring outside their leaves as capacitors of those
values, in place of the estimates of the schematic.

.. list-table::
   :header-rows: 1

   * - Net
     - Flat macro (fF)
     - Between the leaves (fF)
     - Estimate replaced (fF)
   * - mux_out
     - 48.0
     - 1.0
     - 40
   * - out
     - 155.4
     - 2.7
     - 60
   * - pbias
     - 148.4
     - 16.3
     - 20
   * - pd, pdb
     - 67.2, 103.5
     - 21.0, 26.1
     - none
   * - gn0 to gn3
     - 40.4 to 79.2
     - 2.8 to 6.3
     - none
   * - gp0 to gp3
     - 68.9 to 81.5
     - 3.8 to 6.6
     - none
   * - sh0 to sh3
     - 36.6 to 65.1
     - 4.1 to 6.1
     - none

The estimates stood for the wiring between the leaves, which the macro keeps short: mux_out
and out gain 1.0 and 2.7 fF. pbias runs about 160 um from the bias to the op amp and gains
16.3 fF, close to its estimate. The switch drives gain 2.8 to 6.6 fF in the channel, against
33 to 75 fF of their own wiring inside the decoder and the mux.

Each leaf is drawn by a gdstk script of its own under ``layout/`` from the kit's PCells and is
signed off alone by ``signoff run signoff/runab_<leaf>.toml``: zero DRC errors, an LVS match,
and its rows on the extracted block at every corner. Area and wiring capacitance are the
figures of those runs in ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um²)
     - Wiring capacitance (fF)
     - Row on the block alone, worst corner
   * - runab_opamp
     - 154.5 x 75.2
     - 11611
     - 722
     - phase margin 63.5 deg (at least 55), ff_cold
   * - runab_mux
     - 29.6 x 86.7
     - 2566
     - 177
     - isolation 119.3 dB (at least 60), ss_hot; THD share -81.4 dBc (at most -76), ss_hot
   * - runab_ctrl
     - 85.4 x 107.5
     - 9183
     - 1025
     - disabled current 1.9 nA (at most 1 uA), ff_cold at 85 C; break-before-make gap
       19.0 ns (at least 0), ff_cold
   * - runab_bias
     - 28.9 x 29.7
     - 858
     - 35
     - disabled current 0.096 nA (at most 1 uA), ff_cold at 85 C; mirror current 21.4 uA (18 to
       22), ff_cold
   * - runab_pad
     - 27.0 x 12.8
     - 346
     - 15
     - pad leakage 0.18 nA (at most 100 nA), ff_cold at 85 C; capacitance 24.9 fF (at most
       80), ss_hot

The input pair of the op amp is a common-centroid array with dummies, and its mirror and the
mirror's cascodes are two common-centroid rows of four two-finger units a side in the same
columns. The mux has one row a channel with
substrate ties between the channels, its inputs on the west edge and its output on the east
edge, and no input or gate wire crosses the output or another channel's mid node. The bias
mirror is interdigitated about its diode with dummies, and its pbias diode is the PCell and
orientation of the M6 and M7 units. Each pad clamp sits in a guard ring of its own. The
decoder's gates stand in rows on shared rails, with vss shields beside every switch-drive
track, because an unshielded track coupled enough charge to turn a shunt on early.

.. image:: figures/runab_opamp_layout.png

.. image:: figures/runab_mux_layout.png

.. image:: figures/runab_ctrl_layout.png

.. image:: figures/runab_bias_layout.png

.. image:: figures/runab_pad_layout.png

The specification asks for an own script that measures two of the kit's rules, the distance
of every N+ area to a substrate tie (LU.b) and the space beside a wide line. No such script
exists. The sign-off DRC runs the kit's full KLayout deck, which holds both rules, and the
project writes no check of what the sign-off checks. The layout script draws to both rules by
construction: in every leaf the ptap1 rails or rings lie at most 34.5 um apart (in the
decoder, across its routing channel; 20.8 um in the op amp), so no point of an N+ area is more
than 17.3 um from a tie, and wide metal is drawn at the kit's wide-line spacing. The macro
adds no N+ area of its own.

Plots
-----

The plots are made by ``make datasheet`` from the runs named above: the THD over the corners
on the flat macro, the loop gain on the extracted leaves with the macro's wiring, and the
model's spectrum at ss_hot. The committed plots were drawn by ``datasheet/plots.py`` from the
run folders of ``signoff run signoff/runab.toml`` in ``.ci/run``, the same decks at the same
corners.

.. image:: figures/runab_loop_gain.png

.. image:: figures/runab_thd.png

.. image:: figures/runab_model_spectrum.png

runab_iq, the differential I/Q pair
-----------------------------------

runab_iq observes either differential baseband pair of the transceiver, I (ip, in) or Q (qp,
qn), whole on two pads, padp and padn, with their common mode set to a board reference, vocm.
A differential probe or ADC on the board then sees the baseband as it is. Two runab_mux pick
the pair, one for each side: channel 0 carries I, channel 1 Q, and channels 2 and 3 are tied
to vss and held open with their shunts closed. Two followers, the runab_opamp topology resized
for their load, keep the observed nodes unloaded. They drive a fully differential amplifier
(FDA) with Rin = Rf, so that padp - padn follows ip - in (or qp - qn) with a gain of one, and a
common-mode feedback (CMFB) loop sets the pads' common mode to vocm. One runab_ctrl, with sel1
tied to vss, drives both muxes, one runab_bias biases the followers and the FDA, and two
runab_pad stages drive the pads. The four leaves are those of runab, unchanged.

.. code-block:: text

    ip, qp --> runab_mux (p) --> mux_p --> runab_iq_follower --> follower_p --+  runab_fda_network
                                                                               runab_fda_amp --> outp --> runab_pad --> padp
    in, qn --> runab_mux (n) --> mux_n --> runab_iq_follower --> follower_n --+   ^ vocm        outn --> runab_pad --> padn
    sel, en --> runab_ctrl (sel1 = vss) --> both muxes, pd, pdb
    iref --> runab_bias --> pbias (followers and FDA)

The new blocks are ``cells/runab_iq_follower.spice``, ``cells/runab_fda_amp.spice`` (the
FDA's amplifier with its CMFB) and ``cells/runab_fda_network.spice`` (its resistor network),
and the top cell ``cells/runab_iq.spice`` joins them with the four reused leaves. Each new
block is drawn as a leaf of its own and signed off alone (Layout of the pair, below). Every
figure of this section comes from the seven leaves extracted one by one, joined by the top
cell's estimated wire loads (source: extracted leaves, estimated wiring). The pair is not yet
drawn as one macro, and ``signoff/pending`` carries the macro as an open item.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ip, in
     - input
     - I pair, each side 0.3 to 1.5 V from a 2 kOhm source
   * - qp, qn
     - input
     - Q pair, each side 0.3 to 1.5 V from a 2 kOhm source
   * - sel
     - input
     - low selects I, high selects Q (3.3 V CMOS levels), ignored while en is low
   * - en
     - input
     - high enables the pair; the decoder's weak pull-down disables it when the pin is not
       driven
   * - iref
     - input
     - 10 uA reference current into the pin, sunk while enabled and released while disabled
   * - vocm
     - input
     - board reference for the pads' common mode, 1.5 V within 0.1 V; it drives the gates
       of the CMFB amplifier's reference side only
   * - padp, padn
     - output
     - padp - padn follows the selected pair's difference, their common mode follows vocm;
       high impedance while disabled
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

While en is low every series switch of both muxes is open, every shunt closed, the followers,
the FDA and the bias are powered down, the averager of the CMFB is opened by its series
switches so that it cannot join the two pads, and the iref pin is released.

Operating conditions
~~~~~~~~~~~~~~~~~~~~

Those of runab (supply 3.0 to 3.6 V, -40 to 85 C, 10 uA reference), with each input side at
0.3 to 1.5 V from 2 kOhm, vocm at 1.4 to 1.6 V, and each pad loaded with 7.5 pF in parallel
with 100 kOhm to 1.5 V. The pads then reach 0.8 to 2.2 V. Every figure below is taken at the
four corners of runab: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and
ff_cold (3.6 V, -40 C).

Sizes
~~~~~

``make sizing`` prints the hand values of both blocks from the gm/ID tables, and checks that
the cells carry the sizes it prints. Each device's reason stands beside it in its cell.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Current
   * - follower, each
     - pair M1, M2 4 x 46.75/0.8 um (ng 5) a side, bulk on vdd; mirror M3, M4 4 x 10.75/2 um
       (ng 2) with cascodes 4 x 10.75/0.5 um; M5 8 x 21.6/0.5 um (ng 3); M6 and M7 6 pbias
       units each (28.35/2 um, ng 3), M6's gates behind a rhigh gate resistor and pulled to
       vdd on power-down by a 10/0.4 um PMOS; Cc 1.5 pF (cap_cmim 31.6 x 31.6 um) from out into
       the cascode's source
     - 260 uA (13 pbias units)
   * - FDA
     - pair 4 x 46.75/0.8 um a side, bulk on the tail; loads 4 x 10/2 um a side under the
       CMFB's control, cascoded; M5P, M5N 8 x 21.6/0.5 um; M6P, M6N 15 pbias units each,
       their gates behind one rhigh resistor and pulled to vdd on power-down by a 10/0.4 um
       PMOS; tail 8 units; Cc 2 pF (36.5 x 36.5 um) from each output into its cascode's source
     - 940 uA with the CMFB (47 pbias units)
   * - CMFB
     - averager of rppd, 200 kOhm a side (w 1 um, l 770 um), with a transmission gate in series
       on each side and 0.5 pF across each resistor; amplifier 4 x 46.75/0.8 um a side, bulk on
       its tail, 8 tail units (160 uA), into cascoded diodes one to one with the loads
     - inside the FDA's 940 uA
   * - network
     - Rin = Rf = 20 kOhm (rppd w 2 um, l 154 um), Cin = Cf = 1 pF (cap_cmim 25.8 x 25.8 um)
       across each resistor
     -

Results
~~~~~~~

The figures come from ``signoff run signoff/runab_iq.toml`` as ``make check`` runs it in
``.ci/run`` on a fresh clone: every one of the seven leaves extracted from its own layout, and
the top cell's estimated wire loads between them (source: extracted leaves, estimated wiring).
The loop rows break each loop by the two-run injection of ``runab/loopgain.py``: each follower
on its resistor string, the FDA with the sources in both halves in opposite phase (differential
loop) and in phase (common-mode loop). The loop bench joins the blocks itself, with the same
wire loads on the nets between them. The FDA's DC gain is the differential loop gain at DC
over the network's feedback factor (-6.02 dB at every corner). The disabled rows are taken at
85 C at every corner. Every row is met at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - THD, 1 Vpp a side (2 Vpp differential) at 1 MHz, centred at 0.9 V (dBc)
     - -60 (stretch -70)
     - -90.7
     - -89.0
     - -86.1
     - -92.4
   * - THD, centred at 0.8 V (dBc, project row)
     - -60
     - -94.8
     - -94.7
     - -89.0
     - -98.5
   * - THD, centred at 1.0 V (dBc, project row)
     - -60
     - -88.5
     - -85.5
     - -84.0
     - -89.7
   * - FDA open-loop DC gain with network and pads (dB)
     - 66
     - 85.6
     - 86.7
     - 84.6
     - 86.5
   * - follower open-loop DC gain into its string, inputs at 0.9 V (dB)
     - 66
     - 80.1
     - 82.1
     - 80.1
     - 80.0
   * - the same, inputs at 0.3 V, vocm 1.6 V (dB, project row)
     - 66
     - 76.9
     - 78.7
     - 76.3
     - 77.1
   * - the same, inputs at 1.5 V, vocm 1.6 V (dB, project row)
     - 66
     - 81.9
     - 84.3
     - 81.9
     - 81.7
   * - follower phase margin (deg)
     - 55
     - 76.6
     - 78.1
     - 80.1
     - 71.6
   * - FDA differential loop phase margin (deg)
     - 55
     - 94.7
     - 96.6
     - 96.2
     - 92.7
   * - CMFB loop phase margin (deg)
     - 55
     - 66.5
     - 68.2
     - 68.7
     - 63.4
   * - isolation of the unselected pair at 10 MHz (dB)
     - 60
     - 119.9
     - 120.0
     - 120.0
     - 119.9
   * - supply current, enabled, reference included (mA)
     - 2.4
     - 1.565
     - tt only
     - tt only
     - tt only
   * - supply current, disabled, 85 C (uA)
     - 1
     - 0.009
     - 0.007
     - 0.007
     - 0.017
   * - pad leakage, disabled, 85 C (nA)
     - 100
     - 0.86
     - 0.34
     - 0.34
     - 3.18
   * - function, worst settled error, differential or common mode (mV)
     - 10
     - 1.31
     - 1.39
     - 1.43
     - 1.19
   * - pads' rise past the higher of their level and 1.5 V after a disable (mV, project row)
     - 100
     - 3.3
     - 2.5
     - 2.4
     - 4.1
   * - break-before-make gap on both muxes (ns, project row)
     - 0
     - 30.9
     - 38.3
     - 48.0
     - 18.5

Under mismatch (30 fixed-seed samples at tt, the iq_offset bench) the differential offset
sigma is 2.25 mV against 3 mV, the pads' common mode lies within 3.74 mV of vocm in every
sample against 10 mV (project row), and the mean of the common-mode error plus or minus three
sigma spans -4.56 to 4.46 mV against -5 and 5 mV (two project rows). The two 3-sigma figures
are the rows with the least room; the error budget below sets them against the hand estimate.
After each disable the pads rise by at most 4.1 mV past the higher of their level and 1.5 V
(ff_cold, project row iq_disable_rise, at most 100 mV); Enable and select of the pair gives
the disable's other figures.

The loop gains of every loop at every corner (the follower's the worse of the two):

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - follower: crossover (MHz), gain margin (dB)
     - 68.5, 18.0
     - 70.4, 18.2
     - 56.0, 17.6
     - 84.9, 18.6
   * - FDA differential: crossover (MHz), gain margin (dB)
     - 29.5, none below 1 GHz
     - 30.6, none below 1 GHz
     - 23.7, 24.6
     - 37.7, none below 1 GHz
   * - CMFB: crossover (MHz), gain margin (dB)
     - 25.4, 12.8
     - 26.7, 13.5
     - 20.6, 13.3
     - 32.1, 12.1

Error budget of the pair
~~~~~~~~~~~~~~~~~~~~~~~~

Offset. With Rin = Rf the FDA's own input offset reaches padp - padn with its noise gain of 2,
while each follower's offset passes once, so sigma = sqrt(sA^2 + sB^2 + 4 sF^2). The sizing
script gives 0.84 mV for each follower (pair 0.37 mV and mirror 0.47 mV a device) and 0.84 mV
for the FDA (pair 0.37 mV, loads 0.47 mV a device): 2.06 mV at the pads. The 30 samples of
the iq_offset bench, with every leaf extracted, print each share: follower A 0.71 mV, follower
B 1.00 mV and the FDA's summing nodes 0.91 mV in sigma, and 2.25 mV at the pads (mean
-0.09 mV, samples from -3.57 to 4.03 mV). The shares alone give sqrt(0.71^2 + 1.00^2 + 4 x
0.91^2) = 2.19 mV. On the schematic the same bench gave 1.69 mV (shares 0.84, 0.87 and
0.71 mV). The extraction gives one instance a finger, so the samples are other draws from the
same distributions: a sigma from 30 samples has a standard error of about 13 %, so 2.06 mV
+/- 0.27 mV holds both. The drawn network's share, a mismatch of the two feedback factors
times the 0.6 V between input and output common mode at 0.9 V (0.4 mV estimated in the plan's
review, 0.9 mV at 0.3 V), is inside the pads' figure as far as the kit's mismatch models give
it for the extracted strips, and the bench does not separate it.

Gain error. The function bench's settled difference is 1.19 to 1.43 mV off 1.2 V over the
corners, 0.10 to 0.12 %, as on the schematic: the pad stage's series resistor against the
100 kOhm load and the finite loop gains. The drawn network keeps Rin and Rf of each side of
equal strips in one array, and the extraction adds no gain error that the bench resolves; its
wiring couples the two sides by 0.7 and 1.8 fF (Layout of the pair).

Distortion. The datasheet's split bench (``benches/iq/thd_split.sp`` in
``datasheet/runab_iq_datasheet.toml``, run by ``make datasheet``) records the thd bench's tone
at the muxes' outputs, the followers' outputs and the pads, on the same extracted leaves
(``python3 -m runab.measure thd split.raw --signal mux_diff``, ``follower_diff`` or
``pad_diff`` in the run's folder). Each figure is the distortion of everything before that
point, in the whole pair, HD3 in every case since HD2 cancels between the two sides:

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - muxes' outputs, mux_p - mux_n (dBc)
     - -89.8
     - -88.0
     - -85.5
     - -91.8
   * - followers' outputs (dBc)
     - -88.8
     - -87.2
     - -84.2
     - -91.2
   * - pads, padp - padn (dBc)
     - -90.7
     - -89.0
     - -86.1
     - -92.4

The plan budgeted -85 dBc for the muxes, -84 dBc for the followers and -78 dBc for the FDA
as amplitudes of one HD3, about -72 dBc in all. The muxes come to -85.5 dBc at ss_hot, as
budgeted; the followers add little; and the pads are cleaner than the followers' outputs, so
the FDA's own HD3 stands partly against what comes before it. The figures are magnitudes, so
the shares are not split by phase here. With the leaves extracted every figure lies within
0.2 dB of the schematic's.

Common mode. Without mismatch the pads' common mode settles within 0.13 to 0.73 mV of vocm
(function bench, vocm at 1.4 V and 1.6 V). Under mismatch the CMFB amplifier's own offset
and the mismatch of the loads against the CMFB's diodes reach the common mode: the sizing
script gives 1.26 mV sigma (sense pair 0.37 mV a device, diode against load 0.52 % a device),
and the 30 samples give a mean of -0.05 mV and a sigma of 1.50 mV, 19 % over the estimate
(0.98 mV on the schematic's draws). The mean plus or minus three sigma, -4.56 and 4.46 mV,
lies inside the two 5 mV rows with less than 0.6 mV to spare; three times the hand estimate
is 3.8 mV.

Supply. The sizing script gives 260 uA for each follower and 940 uA for the FDA with its
CMFB, 1.46 mA, with the bias's 30 uA (reference and diode) 1.49 mA; the supply bench gives
1.565 mA at tt.

Enable and select
~~~~~~~~~~~~~~~~~

The function bench starts disabled, enables on I with ip at 1.5 V and in at 0.3 V (+1.2 V),
selects Q (qp 0.3 V, qn 1.5 V, -1.2 V) and disables, with vocm at 1.4 V; then the same with
vocm at 1.6 V. The figures are those of ``.ci/run`` (source: extracted leaves, estimated
wiring).

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable to 1 mV (ns)
     - I to Q to 1 mV (ns)
     - Pads' lowest and highest, first enable to last disable (V)
     - Rise after a disable (mV)
     - Dip after a disable (mV)
   * - tt
     - 978
     - 259
     - 0.661, 2.470
     - 3.3
     - 155
   * - ss_cold
     - 930
     - 251
     - 0.656, 2.453
     - 2.5
     - 160
   * - ss_hot
     - 1074
     - 271
     - 0.650, 2.471
     - 2.4
     - 168
   * - ff_cold
     - 866
     - 238
     - 0.624, 2.466
     - 4.1
     - 143

Enable. Both pads settle within 1 mV of vocm plus or minus half the difference 0.87 to
1.07 us after en rises, about twice the plan's 0.5 us. The cause was separated in one run of
the function deck at ss_hot with the leaves extracted and more nodes saved (a copy of its run
folder, outside CI): the followers settle within 1 mV at 0.53 us and padp - padn at 0.56 us,
and the pads' common mode, 4.3 mV low at 0.6 us, is left, decaying with about 0.28 us. pbias,
charging the 73 pbias units from the bias's 20 uA, is within 1 mV only at 1.35 us. With pbias
forced to its final value at enable (a diagnostic only) the followers settled at 0.26 us, the
difference at 0.33 us and the pads still at 0.90 us. So pbias's charge costs about 0.16 us,
and the rest is the common-mode loop's start: while disabled the CMFB's sensed common mode is
held at vss, and on enable the 200 kOhm averaging resistors charge it and the sense pair's
gates behind their 0.5 pF. No row bounds the enable time; the bench's 3 us windows hold it.

Select. The change from I to Q settles within 1 mV in 238 to 271 ns. On that change the
rising pad passes its new level by 255 to 273 mV for a few nanoseconds and the falling pad by
50 to 55 mV, as runab's pad does on an upward channel change (design review R16).

Disable. Power-down pulls M6's gates to vdd in the followers and the FDA, so the pads no
longer rise on a disable: their highest level after each disable stays within 2.4 to 4.1 mV of
the higher of their level before and 1.5 V (project row iq_disable_rise, at most 100 mV),
where the first cut reached 2.61 V at ss_hot. Instead both pads dip, by 143 to 168 mV below
the lower of their level and 1.5 V within 20 ns of en falling: the followers' outputs fall by
up to 0.43 V as their bias collapses and couple into the FDA's outputs through Cin and Cf.
The pads then return to the board's 1.5 V on their 100 kOhm. No row bounds the dip.

.. image:: figures/runab_iq_function.png

Loop gain of a follower, of the FDA's differential loop and of its CMFB loop at every corner:

.. image:: figures/runab_iq_loop_gain.png

Both plots are drawn by ``iq_loop_plot`` and ``iq_enable_plot`` of ``datasheet/plots.py``
(``make datasheet`` runs the iq_loop and iq_function benches for them). The committed plots
were drawn from the run folders of ``signoff run signoff/runab_iq.toml`` in ``.ci/run``, the
same decks at the same corners; source: extracted leaves, estimated wiring.

Layout of the pair
~~~~~~~~~~~~~~~~~~

The pair's three new blocks are drawn as leaves of their own by ``layout/runab_iq_follower.py``,
``layout/runab_fda_amp.py`` and ``layout/runab_fda_network.py`` on the helpers of
``layout/draw.py``; the follower's script calls the op amp core's routine, ``two_stage``,
with its own sizes. Each leaf is signed off alone by ``signoff run signoff/<leaf>.toml`` on
its locked row of the pair's loop bench, with the other blocks on their schematics: zero DRC
errors, an LVS match and the row at every corner. The figures are those of ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um²)
     - Wiring capacitance (fF)
     - Row on the block alone, worst corner
   * - runab_iq_follower
     - 127.1 x 66.0
     - 8386
     - 473
     - follower phase margin 71.7 deg (at least 55), ff_cold
   * - runab_fda_amp
     - 175.2 x 125.4
     - 21970
     - 1419
     - CMFB loop phase margin 63.4 deg (at least 55), ff_cold
   * - runab_fda_network
     - 101.7 x 100.7
     - 10240
     - 314
     - differential loop phase margin 92.1 deg (at least 55), ff_cold

The follower has the op amp core's arrangement: its input pair of four units a side in two
common-centroid rows with dummies, D A B B A D over D B A A B D, the mirror over its cascodes
in one column a unit, M5 in one row, M6 and M7 of the core's pbias units, the four power-down
switches in one row and Cc with its top plate on out. The FDA's amplifier draws its p half
west and its n half east, mirrored about one axis. Its input pair is one row in the tail's own
well, D B A A B A B B A D; its loads, the CMFB's diode units that they copy and the CMFB's
reference loads stand interdigitated in one row of 10/2 um units with every group's centroid on
the axis, each cascode in its load's column; the CMFB's sense pair is one row in its own well,
D S R R S S R R S D; M5 and M6 sit at the outer ends, the two Cc at the top corners and the
200 kOhm averaging resistors, bent in eight stripes, between their series gates. The network
draws the four 20 kOhm rppd as ten strips of 2 x 77 um in one row, D Rin_p Rf_p Rf_n Rin_n
Rin_n Rf_n Rf_p Rin_p D, so each resistor's two strips share the row's centre, inside a ring of
substrate ties; its four 1 pF capacitors form a 2 x 2 group with Cin_p and Cf_p on one
diagonal and Cin_n and Cf_n on the other, so each side's gain is set by the ratio of two
capacitors on one diagonal (design review B8). The tracks below the strips run in the order
inp, sump, outn, a vss shield, outp, sumn, inn, so each summing node lies between its own
two feeding nets and the sides couple by 0.7 and 1.8 fF.

As for runab's leaves, no own script measures the distance from an N+ area to a substrate tie
or the space beside a wide line: the sign-off DRC runs the kit's full deck, which holds both
rules, and finds each leaf clean. A planted fault in the drawn network, one strip of Rin_p
joined to sumn instead of sump, is caught by LVS in ``signoff run
signoff/runab_fda_network.toml``.

.. image:: figures/runab_iq_follower_layout.png

.. image:: figures/runab_fda_amp_layout.png

.. image:: figures/runab_fda_network_layout.png

The pair is not yet drawn as one macro: the top cell joins the seven leaves with estimated
wire loads, and ``signoff/pending`` holds the macro.
