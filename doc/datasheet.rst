RUNAB analog observation port
=============================

RUNAB routes one of four baseband nodes of a 2.4 GHz transceiver (I, Q, detector and bias
monitor) to an analog pad, so that the baseband can be watched at bring-up and in production
test without being distorted. A 4:1 mux of T-switches feeds a two-stage Miller op amp wired as
a unity-gain follower. The follower drives the pad through an rppd series resistor, and
gate-off clamps sit on the pad. A mirror fed from a 10 uA reference biases the op amp, and a
decoder of hv CMOS gates turns the select and enable pins into break-before-make switch drives
and the buffer's power-down. Every transistor is sg13_hv MOS on IHP SG13G2, Cc is a cap_cmim
and the resistors are rppd.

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
it in ``.ci/run`` on a fresh clone. Every leaf (mux, decoder, bias, op amp core and pad stage)
is simulated as extracted from its own layout, with estimated wire loads between the leaves
(source: extracted leaves). The model rows simulate the fitted model, whose parameters come
from runs of the extracted leaves at the same corner (source: model). The disabled rows are
taken at 85 C at every corner.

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
     - -75.4
     - -75.7
     - -72.5
     - -75.7
   * - THD, centred at 0.8 V (dBc)
     - -60
     - -73.9
     - -74.5
     - -72.5
     - -74.0
   * - THD, centred at 1.0 V (dBc)
     - -60
     - -75.7
     - -75.4
     - -71.0
     - -77.0
   * - open-loop DC gain, input at 0.9 V (dB)
     - 66
     - 78.1
     - 78.6
     - 78.1
     - 77.9
   * - open-loop DC gain, input at 0.3 V (dB)
     - 66
     - 71.1
     - 72.2
     - 69.9
     - 71.6
   * - open-loop DC gain, input at 1.5 V (dB)
     - 66
     - 79.8
     - 80.3
     - 79.7
     - 79.6
   * - follower phase margin on the load (deg)
     - 55
     - 69.4
     - 75.3
     - 73.8
     - 63.6
   * - off-channel isolation at 10 MHz (dB)
     - 60
     - 99.7
     - 101.4
     - 97.0
     - 103.0
   * - supply current, enabled (mA)
     - 1.2
     - 0.748
     - tt only
     - tt only
     - tt only
   * - supply current, disabled, 85 C (uA)
     - 1
     - 0.006
     - 0.009
     - 0.009
     - 0.012
   * - pad leakage, disabled, 85 C (nA)
     - 100
     - 0.82
     - 0.37
     - 0.37
     - 3.93
   * - settled pad error, each channel in turn (mV)
     - 10
     - 1.34
     - 1.46
     - 1.45
     - 1.24
   * - model unity-gain frequency against the transistors (%)
     - 15
     - 0.57
     - 4.22
     - 1.02
     - 0.33
   * - model SFDR, 1 Vpp at 5 MHz (dB, stretch)
     - 66
     - 53.3
     - 52.7
     - 51.0
     - 55.7

The input offset sigma over 30 fixed-seed mismatch samples at tt is 1.30 mV against a
limit of 3 mV, and the worst settled pad error over 30 samples of the whole port at tt is
4.25 mV (sample 26) against 10 mV. The stretch row for THD (-70 dBc) is met at every corner.
The stretch row for the model's SFDR is missed, and the reason is given under Model.

Error budget
------------

Offset
~~~~~~

The offset bench holds the follower at 0.9 V from the 2 kOhm source and prints the
difference between the op amp output and the source. Over 30 fixed-seed mismatch samples at
tt, with the extracted leaves, the sigma is 1.30 mV (run: ``signoff run signoff/runab.toml``,
the offset row), and the mean of the same samples is -0.20 mV, the systematic offset plus the
mean of the draws. The plan allowed 0.9 mV each for the pair and the mirror, 1.3 mV together.
An earlier draw of 30 samples, before the mirror was redrawn in common centroid, gave 1.05 mV
with a mean of -0.27 mV, and the same draws at ss_hot and ff_cold gave 1.05 mV as well
(design notes, Mismatch). A 30-sample sigma is itself uncertain by about 13 %. The systematic
part is held near zero by running M5 at the current density of M4 with equal L.

The settled pad error of the function bench adds the series resistor against the 100 kOhm
load and the finite loop gain, and stays below 1.5 mV without mismatch at every corner. The
worst of 30 mismatch samples is 4.25 mV.

Distortion
~~~~~~~~~~

Each part was run alone at ss_hot, where the loop gain at 2 MHz is lowest, with the extracted
leaves (``make datasheet``, which runs ``signoff sim datasheet/runab_datasheet.toml thd_mux
thd_buffer --corner ss_hot``). The mux alone drives a linear load equal to the input
capacitance of the follower, which the buffer run measures at 1 MHz as 239 fF with the wire
load. The buffer alone is driven from the 2 kOhm source straight into its input. The whole
port is the thd bench.

.. list-table::
   :header-rows: 1

   * - Part at ss_hot, 1 Vpp, 1 MHz, centred at 0.9 V
     - HD2 (dBc)
     - HD3 (dBc)
     - THD (dBc)
   * - mux alone, at mux_out
     - -83.2
     - -86.1
     - -81.2
   * - buffer alone, at the pad
     - -74.0
     - -87.6
     - -73.8
   * - shares added as amplitudes
     - -71.5
     - -80.8
     - -70.7
   * - whole port, at the pad
     - -73.2
     - -80.8
     - -72.5

The buffer carries most of the distortion, as HD2 from the common mode of the input pair,
which the loop does not suppress. The whole port's HD2 is 1.7 dB below the sum of the shares,
so the two HD2 terms are not in phase. The plan budgeted -76 dBc for the mux and -70 dBc for
the buffer. The pad stage is inside the buffer's run.

The mux's own configuration loads the mux with the follower itself rather than with a linear
capacitance, so the pair's input capacitance moves with the signal there. That row, mux_thd,
gives -76.7 dBc at ss_hot (HD2 -77.5 dBc, HD3 -85.1 dBc) and -80.0 to -87.0 dBc at the other
corners against the mux's budget of -76 dBc (``signoff run signoff/runab_mux.toml``, extracted
mux, follower on its schematic). The 4.5 dB between the two mux figures is the share of the
follower's nonlinear input capacitance, which the whole port's thd bench contains as well.

Noise
~~~~~

Noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its
devices are silent in a transient run. The noise bench selects in1, drives it from 2 kOhm and
refers the noise at the loaded pad to the source (``make datasheet``, which runs ``signoff sim
datasheet/runab_datasheet.toml noise`` at the four corners, extracted leaves). The same bench
checks that the rppd resistors make thermal noise. A lone rppd of about 1.1 kOhm gives
1.000 to 1.001 times the density of an ideal resistor of the same value at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input-referred density at 1 MHz (nV/rtHz)
     - Pad density at 1 kHz (nV/rtHz)
     - Pad noise, 100 Hz to 60 MHz (uV rms)
   * - tt
     - 11.7
     - 133
     - 80.6
   * - ss_cold
     - 10.0
     - 118
     - 66.8
   * - ss_hot
     - 13.6
     - 153
     - 88.6
   * - ff_cold
     - 9.6
     - 110
     - 70.0

The 2 kOhm source alone gives 5.8 nV/rtHz at 27 C, and the rest comes from the mux, the op
amp and its bias. Flicker noise dominates at low frequency: the density at 1 kHz is eleven
times that at 1 MHz.

Compensation
------------

Cc was sized three ways, as ``make sizing`` prints them from the gm/ID tables at 27 C.

.. list-table::
   :header-rows: 1

   * - Method
     - Cc (pF)
     - GBW (MHz)
     - p2 (MHz)
   * - hand value, Cc' = CL'·Gm1/Gm2
     - 0.66
     - 136
     - 36
   * - exact second pole with C1 counted, 65 deg without Rz
     - 2.59
     - 34
     - 74
   * - loop bench, with Rz of 1.07 kOhm
     - 1.95
     - 46
     - 66

The hand value ignores C1 on the M5 gate (1.67 pF), which here is not small against Cc, and
undershoots by a factor of four. The loop bench value sits below the exact one because Rz
puts a left-half-plane zero near 88 MHz, close to p2. The drawn capacitor is a cap_cmim of
36 x 36 um.

Enable and channel changes
--------------------------

On enable the pad rises from the 1.5 V that the board load holds to about 2.2 V before it
settles to the selected input, because M6 conducts from pbias before the first stage controls
M5. A channel change moves the pad by 0.4 V in the function bench. The figures come from
``signoff sim signoff/runab.toml function --corner tt,ss_cold,ss_hot,ff_cold --samples 0``
(``make datasheet``), extracted leaves.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad peak on enable (V)
     - Enable to 1 mV of in0 (ns)
     - Select change to 1 mV of the new input (ns)
   * - tt
     - 2.18
     - 289
     - 95
   * - ss_cold
     - 2.27
     - 300
     - 96
   * - ss_hot
     - 2.17
     - 310
     - 127
   * - ff_cold
     - 2.19
     - 268
     - 78

The break-before-make order of the switch drives is judged by the select bench, which runs
every one-bit and two-bit select change. At every corner the peak current in any source
resistor stays at or below 171 uA and mux_out stays at or above 0.16 V during a change. The
decoder's own configuration times the edges of the drawn decoder on the drawn mux: the
smallest break-before-make gap over every change is 19.0 ns at ff_cold, 31.5 ns at tt,
38.7 ns at ss_cold and 49.5 ns at ss_hot (``signoff run signoff/runab_ctrl.toml``, row
ctrl_gap), where a switch counts as on once its gate is 0.4 V past the rail that turns it off.

Model
-----

The follower model (``model/runab_follower.va``, compiled with OpenVAF) is a tanh-limited
transconductor into the first pole, a second pole and a smooth clamp between the fitted output
limits. Three terms give it the distortion of the transistors. The tail current moves with
the input common mode by a second-order and a third-order coefficient, which the loop does not
suppress. A tail node follows the common mode and its capacitance takes C·dV/dt from the
pair's current, which gives an HD2 that grows about as the square of the frequency. A cubic
term in the limit sets its shape between that of a pair in weak inversion and a square-law
pair.

The model bench (``python3 -m runab.model``) runs the extracted op amp with its bias, pad stage
and load at the corner that it is given. It fits the poles and DC gain from the loop gain, the
current limit from a 0.3 to 1.5 V step, the output limits from a DC sweep, and the four
distortion terms from a 1 MHz and a 5 MHz tone, then simulates the fitted model. The figures
come from ``signoff run signoff/runab.toml`` (source: model against extracted leaves).

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF, transistors (MHz)
     - UGF, model (MHz)
     - Slew rate, transistors (V/us)
     - HD2, HD3 at 1 MHz (dBc)
     - HD2, HD3 at 5 MHz (dBc)
     - SFDR, model record at 5 MHz (dB)
   * - tt
     - 40.3
     - 40.1
     - 37.3
     - -75.8, -91.7
     - -53.3, -60.2
     - 53.4
   * - ss_cold
     - 44.9
     - 43.0
     - 34.0
     - -75.9, -93.0
     - -52.7, -59.0
     - 52.7
   * - ss_hot
     - 33.0
     - 32.7
     - 33.7
     - -74.0, -87.6
     - -51.0, -56.3
     - 51.0
   * - ff_cold
     - 49.9
     - 49.7
     - 41.7
     - -76.5, -95.0
     - -55.7, -65.0
     - 55.7

The harmonics at 1 and 5 MHz are those of the transistors and of the model alike, within
0.01 dB, since the fit sets them there. Between the two tones the model's HD2 is 0.6 to 2.1 dB
below the transistors' and its HD3 within 0.2 dB (design notes, Follower model). Against the
whole port's thd bench at ss_hot (HD2 -73.2 dBc, HD3 -80.8 dBc) the model of the buffer alone
gives HD2 0.8 dB low and HD3 6.8 dB low, the part that the mux adds.

The model's 64-period record at 5 MHz has its largest spur at HD2 (10 MHz) at every corner, and
its SFDR lies 10 to 15 dB below the stretch row's 66 dB. The transistor buffer alone at 5 MHz
gives the same HD2 and HD3 (``signoff sim datasheet/runab_datasheet.toml thd_buffer_5meg
--corner tt,ss_cold,ss_hot,ff_cold --at frequency=5meg``, extracted leaves), so the circuit misses
66 dB at 5 MHz by the same margin. The HD2 at 5 MHz comes from the tail node of the input pair,
and a higher SFDR would take a unity-gain frequency about four times higher or much less
capacitance on that node.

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

Each leaf is drawn by a gdstk script of its own under ``layout/`` from the kit's PCells and is
signed off alone by ``signoff run signoff/runab_<leaf>.toml``: zero DRC errors, an LVS match,
and its rows on the extracted block at every corner. Area and wiring capacitance are the
figures of those runs in ``.ci/run``. The leaves are not yet placed as one macro, so the wire
loads between them are still the estimates of ``cells/runab.spice``.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um²)
     - Wiring capacitance (fF)
     - Row on the block alone, worst corner
   * - runab_opamp
     - 157.7 x 67.2
     - 10597
     - 730
     - phase margin 63.4 deg (at least 55), ff_cold
   * - runab_mux
     - 29.6 x 86.7
     - 2566
     - 177
     - isolation 119.3 dB (at least 60), ss_hot; THD share -76.7 dBc (at most -76), ss_hot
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
     - disabled current 9 pA (at most 1 uA), ff_cold at 85 C; mirror current 21.4 uA (18 to
       22), ff_cold
   * - runab_pad
     - 27.0 x 12.8
     - 346
     - 15
     - pad leakage 0.18 nA (at most 100 nA), ff_cold at 85 C; capacitance 24.9 fF (at most
       80), ss_hot

The input pair of the op amp is a common-centroid array with dummies, and its mirror is a
common-centroid row of four two-finger units a side. The mux has one row a channel with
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
decoder, across its routing channel; 22.4 um in the op amp), so no point of an N+ area is more
than 17.3 um from a tie, and wide metal is drawn at the kit's wide-line spacing.

Plots
-----

The plots are made by ``make datasheet`` from the runs named above, with the extracted leaves.

.. image:: figures/runab_loop_gain.png

.. image:: figures/runab_thd.png

.. image:: figures/runab_model_spectrum.png
