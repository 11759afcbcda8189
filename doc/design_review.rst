Design review
=============

The plan was read before any design work by reviewers who had no part in it, with only the
specification and the plan at hand. Each finding below has a failing case, a severity, the fix
taken into the design and the bench or test that now covers it. A second reading of the plan
followed. Its cases were checked by the shortest simulation that could show them, and the one
that held for the plan is entered as S1.

R8 and R9 come from a reading of the first cut, with its own benches rerun at tt, ss_hot and
ff_cold on the schematic. R10 to R15 come from a reading of the signed-off port (netlists,
benches, layout script, and the README's set-up tried on a fresh clone), and Q3 and Q4 from a
reading of the plan for the drawn leaves. R11 to R14 are answered on the cascode-compensated
core, whose figures are those of the runs named. R16 and R17 come from a reading of the drawn
leaves, and Q11 and Q14 from a reading of the plan for the macro and the differential pair;
they are answered on the port drawn as one macro. Q1, Q2 and Q5 to Q10 come from the reading of
the plan for the drawn port and runab_iq, and Q12 and Q13 from the second reading of that plan.
They are answered on the first cut of runab_iq, its new blocks on their schematics and the
reused leaves extracted, with the figures of ``signoff run signoff/runab_iq.toml``.
R18 to R22 come from a reading of the pair's first cut, and B5, B7, B8 and B9 from the reading
of the plan for the pair's drawing and the bypass mode; the bypass mode's findings (B1 to B4 and
B6) wait for that mode. They are answered on the pair with its follower, FDA amplifier and
network drawn and extracted one by one and joined by estimated wire loads, and on the port with
the output source's pull-up in its drawn macro, with the figures of ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The second pole ignored C1 on the M5 gate. With M3 to M5 at L = 2 um, Cgs5 reaches
       1.3 to 2.5 pF, p2 falls to about 43 MHz against a GBW of 39 MHz, and the follower's
       phase margin comes to 48 to 54 deg, below 55 deg. A larger Cc cannot help, because p2
       never exceeds gm5/(C1 + CL').
     - serious
     - M3, M4 and M5 short (L about 1 um) with 600 uA in the second stage, and Cc sized from
       the exact pole expression with C1 counted.
     - loop bench at every corner (rows dc_gain and phase_margin)
   * - R2
     - THD shares were added as powers at tt. Harmonics of one tone add as amplitudes, and at
       ss_hot, where GBW is lowest, the sum reaches -60.2 to -58 dBc.
     - serious
     - Shares of -76 dBc (mux), -70 dBc (buffer) and -85 dBc (pad stage) summed as amplitudes
       at ss_hot. GBW is held by a high second pole, and the tail current source is long so
       that gm1 does not follow the common mode.
     - thd bench at every corner (rows thd and thd_stretch)
   * - R3
     - One complementary net drove both the series PMOS gates and the shunt, with only one
       slow edge. On a channel change the shunt closed while the series NMOS still conducted,
       pulling the observed input toward vss, and the incoming PMOS closed while the outgoing
       NMOS conducted, joining two inputs. Skew between sel0 and sel1 decoded a third channel.
     - serious
     - Three drives per channel (gn, gp, sh) from a break-before-make generator.
     - select bench over all twelve channel changes with skewed select edges, at every corner
       (project goals on its figures)
   * - R4
     - The 10 uA reference kept flowing into the iref diode while disabled, ten times the
       disabled current limit. The row passed only because the bench returned the reference
       elsewhere.
     - serious
     - An NMOS enable switch in series with the iref diode. Every bench draws the reference
       from vdd through a PMOS mirror whose output cannot rise above vdd.
     - supply and disabled benches, which also print the iref pin voltage
   * - R5
     - An undriven en or select pin sits near mid-supply, where an hv inverter draws tens of
       uA, and a floating en leaves the port half enabled.
     - minor
     - A weak pull-down on en, and the select inputs gated by en in NAND2 gates.
     - disabled bench, with both select pins held at mid-supply
   * - R6
     - The model's distortion terms were all odd, while the port's main harmonic is HD2.
     - minor
     - A fitted second-order term in the model, and HD2 and HD3 compared with the transistor
       thd bench at one corner.
     - model bench (model_hd2_dbc and model_hd3_dbc beside opamp_hd2_dbc and opamp_hd3_dbc at
       every corner), datasheet section Model
   * - R7
     - M5 was given its own gm/ID although the offset condition at equal L forces the current
       density of M4.
     - minor
     - The sizing script enforces I5/I4 = (W/L)5/(W/L)4 at equal L, and gm5 follows from M4.
     - sizing script output, offset bench
   * - S1
     - A mirror of 40 um² (M3, M4) with M5 at 15 units makes C1 about four times the planned
       0.5 pF and pulls p2 down to about 47 MHz. On the loop bench a 40 um² mirror held at
       gm/ID 8 gave C1 of 1.63 pF and a phase margin of 54.4 deg at tt and 47.6 deg at
       ff_cold.
     - serious
     - M3 and M4 at 14.7 um² (gm/ID 8 at L = 1 um), which gives C1 of 0.66 pF. The offset
       sigma over 30 samples is 1.77 mV at tt (signoff run), within the 3 mV limit.
     - loop bench at every corner, offset bench with 30 samples at tt
   * - R8
     - The follower left its input range at the bottom at 3.0 V. At ss_hot with the input at
       0.3 V, M1 and M2 sat in triode (VSD of 0.13 V), the follower's small-signal gain fell to
       0.934 and a 1 Vpp tone centred at 0.8 V gave -55.2 dBc. The budget took the bottom of
       the range as VGS3 - VTP and left out VSD,sat1.
     - serious
     - The pair's bulk on vdd, which lifts VSG1 to about 1.28 V at 0.3 V, and M3 to M5 at
       gm/ID 12, which lowers VGS3 and the saturation voltage of M5. The DC gain at 0.3 V and
       ss_hot rose from 38.9 dB to 70.0 dB, and the follower's gain at 0.1 V is 0.993.
     - project rows dc_gain_range (loop bench, input at 0.3 V and 1.5 V) and thd_range (thd
       bench, tone centred at 0.8 V and 1.0 V) at every corner; loop and thd benches at the
       four crossings (design notes, Crossings)
   * - R9
     - On enable the pad rises from 1.5 V to about 2.1 V for about 100 ns before it settles to
       the selected input, because M6 conducts from pbias before the first stage controls M5.
     - minor
     - None in the circuit, since nothing in the specification bounds it. The function bench
       prints the pad peak and the settling time after enable.
     - function bench (figures enable_peak_v and enable_ns), recorded at tt, ss_hot and
       ff_cold in the design notes for the datasheet
   * - R10
     - The mirror was drawn D A B A B A B A B A B D, interdigitated but not common-centroid. The
       centroids of M3 and M4 lay 2.48 um apart, so a linear gradient left a systematic offset.
     - minor
     - M3 and M4 are four two-finger units a side (10.75/1 um, the same 43 um in all), drawn
       D A B B A A B B A D, so both centroids sit at the middle of the row.
     - LVS of ``signoff/runab_opamp.toml``, offset row of ``signoff/runab.toml``
   * - R11
     - On every upward channel change the pad dipped below both levels, to 0.12 V at ff_cold,
       while mux_out floated in the break interval. The select bench bounded mux_out but not
       the pad, and the datasheet did not say that the pad is not monotonic.
     - minor
     - The select bench prints the pad's largest excursion below the lower and above the
       higher level of every change, and the pad's lowest and highest value. The datasheet
       gives them. No charge compensation was added on mux_out. The cascode-compensated core
       also overshoots on upward changes, which the same figures show.
     - select bench (figures pad_under_mv, pad_over_mv, pad_min_v, pad_max_v) at every corner
       in ``signoff run signoff/runab.toml``
   * - R12
     - On enable the pad rose to 2.20 V at tt with 7.5 pF and to 2.44 V at ff_cold with 1 pF,
       because M6 conducted from pbias before the first stage held M5.
     - minor
     - M6's gates now hang on pbias through Rg6 (about 20 kOhm), so M6 turns on some 70 ns
       after M7, once the first stage holds M5. On enable the pad now rises by at most 23 mV
       (2.20 to 2.44 V before), falls from the level the board holds and undershoots in0 by at
       most 0.11 V.
     - function bench (figures enable_peak_v, enable_low_v, enable_ns) at every corner, and
       over 1 to 100 pF in ``make load-sweep``
   * - R13
     - The phase margin fell to 55.2 deg at ff_cold with 30 pF, so a scope probe on the board
       brought it to the limit, and the datasheet gave no load range.
     - minor
     - ``make load-sweep`` runs the loop bench over 0.1 to 100 pF at every corner, and the
       datasheet gives the range over which 55 deg holds.
     - ``make load-sweep``, recorded in the datasheet
   * - R14
     - The offset row's 30 samples gave a low draw (1.05 mV) against 1.36 mV from 300 samples
       and about 1.39 mV by hand, and the datasheet quoted the 30.
     - minor
     - ``make offset-300`` runs the offset bench with 300 samples at tt on the extracted port,
       and ``make sizing`` prints the hand estimate from the kit's mismatch parameters. The
       datasheet quotes both beside the row's 30 samples.
     - ``make offset-300`` and ``make sizing``, recorded in the datasheet
   * - R15
     - On a fresh clone the README's ``make`` stopped within seconds, because the typical run
       needed the op amp GDS and the default target did not draw it. With the GDS drawn by
       hand it took 12 minutes, most of it the function bench under 30 mismatch samples.
     - serious
     - ``make`` draws every leaf before the typical run, and runs the typical corner without
       the whole-port mismatch row, which stays in ``make check``. The function bench keeps
       2.5 us a channel instead of 5 us, since the pad settles within 0.35 us.
     - ``pip install -r requirements.txt`` then ``make`` on a fresh clone with an empty HOME,
       timed in the README
   * - R16
     - With the cascode-compensated core the pad overshoots the new level by 225 to 255 mV for
       about 5 ns on every upward channel change, ten to twenty times the Miller core's,
       because the first stage's output and xb are driven to within 50 mV of vss while M6
       limits the rising slew.
     - minor
     - Accepted as stated, since no row bounds it and an observation pad tolerates a 5 ns
       excursion at a channel change. The datasheet gives it, on the flat macro 225 to 257 mV.
       A vcn-gated source follower halves it for 1 deg and 0.5 dB and stays the designer's
       option.
     - select bench (pad_over_mv, pad_under_mv) at every corner in ``signoff run
       signoff/runab.toml``, datasheet
   * - R17
     - At ff_cold the model's harmonic fit missed its 0.5 dB bound by 0.04 dB, so the stretch
       row sfdr_model was not measured there. The core's HD2 at 1 MHz, -87.9 dBc, might move
       by tenths of a dB with the simulator's own error, which would flatten the measured rise
       from 1 to 5 MHz (12.9 dB against the model's 14 dB or more).
     - minor
     - The transistor tones at ff_cold were rerun with reltol 1e-5 and 1e-6 and a step of 0.5
       and 0.25 ns: HD2 moved by at most 0.011 dB and the rise stayed at 12.93 to 12.94 dB, so
       the miss is real. The model now carries a share of HD2 that is flat in frequency, an
       input error in the square of the common mode, set from the two HD2 levels. The bound
       stays 0.5 dB. The fit holds at every corner, and the model gives 75.0 dB at ff_cold.
     - model bench at every corner in ``signoff run signoff/runab.toml`` (rows model_ugf and
       sfdr_model), design notes
   * - Q1
     - With Rin = Rf the FDA's input offset reaches padp - padn with a noise gain of 2, so
       sigma is sqrt(sA^2 + sB^2 + 4 sF^2); three amplifiers with the port core's pair and
       mirror would give 2.6 to 3.7 mV against the 3 mV row, and resistor mismatch adds 0.4 to
       0.9 mV.
     - serious
     - The followers and the FDA take a pair of 150 um2 a side and loads of 2 um length
       (hand: 0.84 mV each, 2.06 mV at the pads). Over 30 samples the followers give 0.84 and
       0.87 mV, the FDA's summing nodes 0.71 mV, just over the plan's 0.7 mV, and the pads
       1.69 mV in sigma.
     - row iq_offset_sigma in ``signoff run signoff/runab_iq.toml`` (30 samples at tt)
   * - Q2
     - At 0.15 mA a follower's gain into a 10 kOhm Rin is about 60 dB, under 66 dB; a large R
       puts (Rin || Rf) with the FDA's input capacitance inside the FDA's loop.
     - serious
     - R = 20 kOhm with I5 = 120 uA (I5 R = 2.4 V), followers at 260 uA each; 1 pF across
       every Rin and Rf. The followers give 80.0 to 82.1 dB, the FDA 84.6 to 86.7 dB, and the
       phase margins are 69.4 deg (followers) and 92.5 deg (differential loop) at worst.
     - rows iq_follower_dc_gain, iq_fda_dc_gain, iq_follower_phase_margin and
       iq_dm_phase_margin at every corner
   * - Q3
     - Four leaf configurations and the extracted leaves in the port's benches would take CI
       past its 30 minutes on 8 cores.
     - serious
     - Each bench's time was read from its run folders. The function bench was shortened as
       under R15, and ``make signoff`` runs the configurations side by side, since a leaf
       configuration spends most of its time in single-threaded DRC.
     - CI time, written in the README with the longest benches
   * - Q4
     - The locked rows of the bias, the pad stage and the decoder are leakage figures with wide
       margins, which an LVS-clean drawing cannot move, while what the drawing changes goes
       unjudged.
     - serious
     - Project rows in each leaf configuration: the decoder's break-before-make gap on the
       drawn mux (ctrl_gap, at least 0 ns), the mux's THD share (mux_thd, at most -76 dBc),
       the pad stage's capacitance (pad_capacitance, at most the 80 fF that the compensation
       was sized with) and the bias mirror's output current (bias_mirror, 18 to 22 uA).
     - ``signoff/runab_ctrl.toml``, ``runab_mux.toml``, ``runab_pad.toml`` and
       ``runab_bias.toml`` at every corner
   * - Q5
     - With ip at 1.5 V, in at 0.3 V and vocm at 1.6 V one resistor string carries 1.5 times
       the current of the common mode alone.
     - minor
     - M5 of each follower is sized for 120 uA plus the string's peak, 47 uA by the sizing
       script, and the FDA's output stages for the pad, the string and the board load.
       The function bench runs both pairs at +1.2 and -1.2 V with vocm at 1.4 and 1.6 V:
       1.19 to 1.43 mV worst settled error.
     - rows iq_function_tt and iq_function
   * - Q6
     - The gain-error budget left out Rs against the 100 kOhm load, 0.1 %.
     - minor
     - Counted; the settled difference is 0.10 to 0.12 % off 1.2 V over the corners.
     - rows iq_function_tt and iq_function
   * - Q7
     - The CMFB amplifier's own offset reaches the output common mode unattenuated.
     - minor
     - The CMFB amplifier takes four 46.75/0.8 um units a side; with two units a side the
       30 samples spanned -6.15 to 5.06 mV at mean plus or minus three sigma, now -3.39 to
       2.50 mV (design notes). Every sample stays within 2.18 mV of vocm.
     - project rows iq_cm_offset_3sigma (5 mV) and iq_cm_error_mismatch (10 mV), 30 samples
       of the iq_offset bench at tt
   * - Q8
     - The CMFB loop has a feedback factor of 1 against the differential loop's 1/2 and
       crosses near the output pole.
     - minor
     - The gm that the CMFB applies to the loads, half its pair's, equals half the FDA's
       input gm (441 uS each by the sizing script). Its loop crosses at 20.5 to 31.8 MHz with
       65.2 deg at worst.
     - row iq_cm_phase_margin at every corner, loop gain plot in the datasheet
   * - Q9
     - pbias drives more PMOS units, so the enable time grows; the reading of the 2.4 mA limit
       was not stated.
     - minor
     - The limit reads as the port's 1.2 mA once for each pad; the pair draws 1.568 mA at tt.
       Its pbias drives 73 units (13 in each follower, 47 in the FDA). The pads settle within
       1 mV 0.91 to 1.14 us after enable, about twice the plan's 0.5 us, inside the function
       bench's 3 us window.
     - rows iq_supply_current and iq_function; enable_ns printed by the function bench
   * - Q10
     - No sense pair on the outputs follows the pads' 0.8 to 2.2 V, and averaging resistors
       join the two pads while disabled.
     - serious
     - 200 kOhm rppd averaging resistors (ten times R) into a PMOS CMFB amplifier whose inputs
       sit at vocm, with a transmission gate in series on each side that opens while disabled.
       The function bench runs 1.2 V between the inputs with vocm at 1.4 and 1.6 V (common
       mode within 0.73 mV); the disabled bench holds each pad at 0 V and at the supply with
       the other on its board load: 7.19 nA at worst.
     - rows iq_function and iq_disabled_leakage at every corner
   * - Q11
     - CI time: the last run took 80 CPU-minutes, and the macro's flat thd runs with its DRC
       and LVS and runab_iq's benches at four corners would add about 110 more, past 30
       minutes once the configurations' serial parts are counted.
     - minor
     - For the macro: its configuration runs only the thd bench at four corners, and its one
       planted fault is judged by LVS alone. ``scripts/run_time.py`` reads each configuration's
       bench seconds from its run folders. A fresh-clone ``.ci/run`` with the macro took
       13 minutes 39 seconds and 85 CPU-minutes on 8 cores, the macro's configuration 785 s of
       bench time. runab_iq reads the CMFB amplifier's offset from the 30 samples of its
       offset bench, one operating point each, with no transient under mismatch; its
       configuration's benches took 2333 s in a run alone (thd 1230 s over 12 runs, offset
       283 s over 30), and ``.ci/run`` with it is timed in the README.
     - CI time, written in the README
   * - Q12
     - The THD budget of the pair was summed as powers, and the follower's load was called
       light.
     - minor
     - Shares as amplitudes of one HD3. The pair gives -84.1 to -98.2 dBc over the corners and
       both range rows, -86.2 dBc at 0.9 V at ss_hot; the muxes' outputs carry -85.6 dBc
       there, the followers' -84.3 dBc (datasheet, error budget of the pair).
     - rows iq_thd and iq_thd_stretch at every corner
   * - Q13
     - A follower sized for 66 dB at 0.9 V falls to about 59 to 61 dB with its input at
       0.3 V, and its M5 sinks a quarter of I5 at a VDS of 0.3 V there.
     - minor
     - I5 R of 2.4 V and M5 of 8 units, at gm/ID about 16 at its peak (VDS,sat about 0.12 V).
       With the inputs at 0.3 V and vocm at 1.6 V the followers hold 76.3 dB at worst, at
       1.5 V 81.7 dB; iq_thd with each input centred at 0.8 and 1.0 V gives -84.1 dBc at
       worst.
     - project rows iq_follower_dc_gain_range and iq_thd_range in ``signoff/runab_iq.toml``
   * - Q14
     - Once the macro is drawn only the benches that instantiate runab see its wiring. loop,
       offset, thd_buffer, mux_thd and thd_mux kept their estimated wire loads, so the binding
       gain, phase margin and offset rows, the model fit and the mux's THD share never see the
       real wiring between the leaves.
     - minor
     - ``make wiring`` gives each net's wiring from the macro's flat extraction, less the part
       drawn in the leaves that a bench simulates extracted. loop, offset, thd_buffer and the
       model's decks take 23.1, 2.7 and 16.3 fF on mux_out, out and pbias; the mux's benches
       25.9, 155.4 and 148.4 fF; thd_mux the follower's input capacitance of 128.0 fF less the
       mux's own 22.1 fF. Each deck names the run that gave its values.
     - loop, offset and model rows in ``signoff run signoff/runab.toml``, mux_thd in
       ``signoff/runab_mux.toml``
   * - R18
     - ``cells/runab_iq.spice`` joined its blocks with no estimated wire loads, so the pair's
       rows were judged with no wiring between the blocks.
     - minor
     - Estimated wire loads in the top cell, on the scale of the port's flat extraction: 30 fF
       on mux_p, mux_n and the followers' outputs, 20 fF on sump and sumn, 40 fF on outp and
       outn, which are also the CMFB's sense lines, and 40 fF on pbias. The loop bench, which
       joins the blocks itself, carries the same loads. The pair's macro will replace them.
     - every row of ``signoff/runab_iq.toml``, with the seven leaves extracted
   * - R19
     - The pads took 0.91 to 1.14 us after enable to settle within 1 mV, twice the plan's
       0.5 us, and the cause was not separated.
     - minor
     - Separated in one run of the function deck at ss_hot with the leaves extracted, and once
       more with pbias forced to its final value at enable (a diagnostic outside CI): the pads
       settle in 1.07 us, and 0.90 us with pbias forced, so pbias's charge costs about
       0.16 us and the rest is the common-mode loop's start from cm held at vss. Stated in
       the datasheet (Enable and select of the pair); no speed-up was made.
     - iq_function, datasheet
   * - R20
     - On disable the pair's pads rose by 0.4 V or more (2.61 V at ss_hot), because M5 was cut
       at once while M6's gates followed pbias through Rg6.
     - minor
     - Power-down pulls pbias6 to vdd with a 10/0.4 um PMOS of its own in each follower and
       in the FDA. The function bench prints the pads' highest and lowest level after each
       of its two disables, and the project row iq_disable_rise holds the highest at most
       0.1 V above the higher of the level before and 1.5 V: 4.1 mV at worst. The pads dip
       instead, by 143 to 168 mV below the lower of the two (no row bounds it; the datasheet states
       it).
     - project row iq_disable_rise in ``signoff/runab_iq.toml``
   * - R21
     - On disable runab's pad was driven almost to the supply before it went high-Z: 2.82 V
       at tt and 2.98 V at ss_hot from 1.5 V on the flat macro.
     - serious
     - The same pull-up in the op amp core (XMPU6, 10/0.4 um, on pdb, which the core's ports
       now carry), with its power-down switch on M5's gate narrowed to 0.3 um so that M5 lets
       go of out after M6 is off; drawn in the core's layout and wired in the macro. The
       function bench disables from 1.5 V and again from 0.3 V, and the project row
       disable_rise holds the pad's highest level at most 0.1 V above the higher of its level
       before and 1.5 V: 17.6 mV at worst on the flat macro. Every runab row holds.
     - project row disable_rise in ``signoff/runab.toml``
   * - R22
     - The project row iq_cm_offset_3sigma judged only the upper tail of the common-mode
       error, the mean plus three sigma.
     - minor
     - A second project row, iq_cm_offset_3sigma_low, holds the mean minus three sigma of the
       same figure at -5 mV or above. With the leaves extracted the two tails are 4.46 and
       -4.56 mV.
     - project rows iq_cm_offset_3sigma and iq_cm_offset_3sigma_low
   * - B5
     - A configuration that lists runab_fda, the wrapper of the FDA's amplifier and network,
       hides its children's layouts, so every deck through runab_iq would have kept the FDA's
       schematic.
     - serious
     - The wrapper is gone: ``cells/runab_iq.spice`` instantiates runab_fda_amp and
       runab_fda_network, each in its own file, and ``signoff/runab_iq.toml`` lists both with
       their layouts. The run folders of ``.ci/run`` show the FDA's devices as the extracted
       ones (one instance a finger, with the extracted capacitors).
     - every row of ``signoff/runab_iq.toml``
   * - B7
     - The plan's list of estimated wire loads left out sump, sumn and the CMFB's sense lines.
     - minor
     - sump and sumn carry 20 fF each. The CMFB senses the outputs inside the amplifier leaf,
       so its sense lines between the two leaves are outp and outn, which carry 40 fF.
     - every row of ``signoff/runab_iq.toml``
   * - B8
     - Four different capacitors in a 2 x 2 group cannot share one centroid.
     - minor
     - The network draws each side's Cin and Cf on one diagonal of the 2 x 2 group, so the
       ratio that sets each side's gain is that of two capacitors on one diagonal.
     - LVS of ``signoff/runab_fda_network.toml``, iq_function
   * - B9
     - CI time: with the pair's leaves extracted CI would reach about 200 CPU-minutes.
     - minor
     - Before the leaves were added, the thd benches settle for 2 us and record four periods
       at 2 ns steps, the function benches take steps of up to 15 ns (the port's) and 20 ns
       (the pair's) in their settled stretches, ctrl_gap changes every 250 ns, isolation takes
       one operating point a selection, the model's 1 MHz tone is timed as the thd bench, and
       every bench saves only what it reads; each change moved its figures by less than 1 %
       (design notes, CI time). With the leaves added, the extracted blocks' operating points
       start with source stepping, where those of the enabled benches had ended after Newton
       and gmin stepping failed, the disabled benches take
       steps of up to 100 ns, the port's function bench stops its 30 mismatch samples after
       the channel windows, and the op amp's planted layout fault redraws the op amp alone.
       ``.ci/run`` on a fresh clone took 20 minutes 21 seconds and 124 CPU-minutes on 8 cores
       (commit bd2e10a).
     - CI time, written in the README
