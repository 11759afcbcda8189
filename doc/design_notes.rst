Design notes
============

Each failure met while designing RUNAB is kept here with its cause and the fix taken. The
figures of the failure notes were taken from scratch ngspice decks and single-bench runs
(``signoff sim``) at the corner named, while the block was designed. Each figure says whether
it comes from the schematic (kit models, estimated wire loads), from the op amp core
extracted from its layout with the other blocks still on their schematics (the notes written
before the other leaves were drawn), or from the extracted leaves.

Op amp and bias
---------------

Loop too slow with the first compensation
   Cc of 2.65 pF with Rz of 550 Ohm gave a unity-gain frequency of 29 MHz at tt and 23 MHz at
   ss_hot, which leaves too little loop gain at 2 MHz for the buffer's THD share. Cc was cut
   to 1.95 pF and Rz raised to 1.07 kOhm, which puts the left-half-plane zero near p2 (about
   95 MHz). The loop bench then gives 69.7 deg at tt and 64.2 deg at ff_cold.

Gate capacitance read low from the operating point
   The PSP operating-point values cgg, cgs and cdd leave out the overlap and junction parts.
   One device gave 28.4 fF from cgg against 36.5 fF from an AC run, so C1 and p2 came out
   optimistic. The gm/ID script adds cgsol, cgdol and cjd back into its tables.

A large mirror puts p2 below the unity-gain frequency
   With M3 and M4 at 40 um² and gm/ID held at 8 (L of 1.65 um), C1 grows to 1.63 pF and the
   exact p2 falls to about 47 MHz. Phase margin was 54.4 deg at tt and 47.6 deg at ff_cold.
   The mirror was kept at its natural size for gm/ID 8 at L = 1 um (14.7 um²), where C1 is
   0.66 pF and the offset sigma over 30 samples is 1.77 mV at tt (signoff run).

Bias currents about 5 % high
   The 2:1 NMOS mirror in runab_bias runs at about 2.3 V of VDS against 0.8 V on its diode,
   so channel-length modulation lifts the pbias current and with it M6 and M7 (tail 84 uA).
   The ratios that set the systematic offset are unaffected and the supply current stays
   at 0.75 mA, so it was accepted for the first cut.

Input range lost at the bottom at 3.0 V
   With the pair's bulk on its tail, VSG1 is only about 0.70 V at ss_hot (gm/ID 14), while
   the first-stage output sits at VGS3, about 0.89 V. With the input at 0.3 V the pair's
   sources sit near 1.0 V, so VSD1 is 0.13 V, M1 and M2 are in triode, and the open-loop DC
   gain at 0.3 V falls to 38.9 dB at ss_hot (53.4 dB at tt). The first cut's THD of
   -67.6 dBc at ss_hot, against -74.3 dBc at ff_cold, came from the same corner of the range.
   Each attempt below was measured on the loop bench (``signoff sim signoff/runab.toml loop
   --corner ss_hot --at level=...``), schematic.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - DC gain at 0.3 V, ss_hot
        - Notes
      * - first cut: bulk on the tail, M3 and M4 at gm/ID 8 (14.7 um² each)
        - 38.9 dB
        - 53.4 dB at tt
      * - 1: pair bulk on vdd
        - 63.8 dB
        - the body effect lifts VSG1 to 1.28 V and VSD1 to 0.69 V at 0.3 V, so the pair is
          saturated. 52.3 dB at 0.2 V. The limit is now M5, whose VDS equals the output.
      * - 2: and M3, M4, M5 twice as wide at L = 1 um
        - 68.3 dB
        - lower VGS and VDSsat of M5
      * - 3: three times as wide (gm/ID 12)
        - 70.0 dB
        - chosen
      * - 4: four times as wide
        - 70.9 dB
        - phase margin at ff_cold down to 61.4 deg for 0.9 dB more, not taken
      * - 5: twice as wide at L = 0.8 um
        - 66.3 dB
        - less gain than attempt 2, not taken

   The chosen design has the pair bulk on vdd, M3 and M4 as five single-finger units of
   8.6/1 um each (gm/ID 12), and M5 as fifteen units of 43/1 um. The supply current stays at
   0.75 mA at tt. DC gain against the input level (``signoff sim signoff/runab.toml loop
   --corner tt,ss_cold,ss_hot,ff_cold --at level=0.2,0.3,0.9,1.5``), schematic:

   .. list-table::
      :header-rows: 1

      * - Input
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - 0.2 V
        - 64.2 dB
        - 66.7 dB
        - 61.5 dB
        - 66.4 dB
      * - 0.3 V
        - 71.2 dB
        - 72.4 dB
        - 70.0 dB
        - 71.8 dB
      * - 0.9 V
        - 78.3 dB
        - 78.8 dB
        - 78.3 dB
        - 78.1 dB
      * - 1.5 V
        - 79.9 dB
        - 80.5 dB
        - 79.8 dB
        - 79.8 dB

   At ss_hot the gain is 61.5 dB at 0.2 V, 53.7 dB at 0.15 V and 43.0 dB at 0.1 V
   (``--at level=0.1,0.15,0.2``), so the follower's small-signal gain is 0.9992 at 0.2 V and
   0.993 at 0.1 V, against 0.934 at 0.3 V in the first cut. By that measure the bottom of the
   range moved from above 0.3 V to below 0.1 V. The project rows dc_gain_range (0.3 V and
   1.5 V) and thd_range (tone centred at 0.8 V and 1.0 V) now hold it at every corner. The
   phase margin on the loop bench is lowest at ff_cold, 62.8 deg, and the offset sigma fell
   from 1.77 mV to 1.49 mV at tt, because the mirror is larger.

Distortion stretch row
   The stretch row thd_stretch asks for -70 dBc with the tone centred at 0.9 V. Its attempts,
   on the thd bench at ss_hot (``signoff sim signoff/runab.toml thd --corner ss_hot --at
   centre=0.8,0.9,1.0``), schematic:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Centre 0.8 V
        - Centre 0.9 V
        - Centre 1.0 V
      * - first cut (design review, R8)
        - -55.2 dBc
        - -67.6 dBc
        - -70.2 dBc
      * - 1: pair bulk on vdd
        - -68.7 dBc
        - -70.5 dBc
        - -69.2 dBc
      * - 2: and M3 to M5 at gm/ID 12 (chosen)
        - -71.0 dBc
        - -70.6 dBc
        - -69.2 dBc

   The row is met on the schematic at ss_hot by 0.6 dB. With the extracted core it is met at
   every corner, worst -72.3 dBc at ss_hot (``signoff run signoff/runab.toml``).

Decoder and mux
---------------

Channel charge kicked mux_out below vss
   With a full-strength driver on gn, the 32 um series switches turned off within a
   nanosecond, pushed mux_out to -0.22 V and drew 222 uA from the outgoing source at tt. The
   output pull-down of the delay cell was weakened to 0.3/2 um, so gn falls in 4 to 12 ns
   and the channel charge drains into the 2 kOhm source. mux_out now stays at 0.14 V or
   above.

No operating point at -40 C in the decoder
   Long-L NMOS whose gates were switched by the input sat inside the busy and shunt feedback
   loops, and every operating-point method failed at ss_cold. The delay cell now uses a short
   switch above long devices whose gates are tied to vdd.

Enable pull-down too strong
   Four 10 um long NMOS in series drew 2.6 uA at tt and 4.7 uA at ff_cold while en was
   driven high. Ten in series bring it to 1.05 uA and 1.88 uA.

Wide PMOS in the transmission gates raised THD at 3.0 V
   At 3.0 V the PMOS barely conducts over the input range, and its channel and junction
   charge move with the signal. With 16 um NMOS and 64 um PMOS the mux alone gave -60.6 dBc
   at ss_hot. A 32 um NMOS beside a 4 um PMOS gives -79.0 dBc with a 0.3 pF stand-in load.

Delay too short after the convergence fix
   The break-before-make delay fell to 37 ns at ss_cold. The MOS capacitor of the delay cell
   was enlarged from 6 x 5 um to 7 x 6 um.

The planned select figures could not tell a fault from a normal change
   The charge-up of the incoming channel (130 to 182 uA) and the normal gate-charge dip on
   mux_out (down to 0.14 V) overlap the values of a shunt closing early. Two more figures
   were added: the peak current in the outgoing source and in the sources that take no
   part in the change. Their bounds come from three deliberately broken decoders run in
   scratch decks (shunt driven from the request, gp taken from the request, no interlock).

Whole port
----------

No operating point of the disabled port at ss_cold
   With every channel open, mux_out and the released iref pin were held only by leakage,
   which at -40 C is too small for the solver. The function bench stopped at its first
   operating point. An NMOS now holds the op amp input at vss while pd is high, and a PMOS
   holds the released iref pin at vdd, where the bench reference leaves it anyway. The
   function bench then runs at every corner.

No operating point at ss_cold after the pair's bulk moved to vdd
   With the port disabled, M7 is off and the pair's sources see only reverse-biased junctions
   to the well, so the tail floated on leakage. At ss, 3.0 V, -40 C every operating-point
   method failed, on the schematic and on the extracted core, and the thd and isolation
   benches gave no figure. A minimum NMOS driven by pd now holds the tail at vss, and both
   benches run there again (-73.9 dBc and 99.4 dB on the schematic).

No operating point at ss_cold with the extracted core
   Magic extracts the body of the rppd Rz as a net of its own, which carries only coupling
   capacitance, and the sign-off netlist ties it to ground through 1e15 Ohm. At ss, 3.0 V,
   -40 C the thd, isolation, function and select benches then found no operating point. With
   the same net tied through 1e12 Ohm, or with 1e12 Ohm from every node to ground
   (``rshunt``), the operating point converges. The sign-off configuration now sets
   ``rshunt=1e12`` for every bench of the port. It draws at most 3.6 pA a node, far below the
   limits of the disabled rows (1 uA and 100 nA).

Benches and measurement
-----------------------

A timestep collapse in two mismatch samples of the function bench
   With the extracted core and ``rshunt``, samples 25 and 28 of the 30 at tt stopped at 11.0 us,
   at the change from in1 to in2, with the timestep too small at the gate of the bench
   reference. The thd and select benches set a largest step of 1 ns, and the function bench
   set none. With a largest step of 5 ns all 30 samples run.

Parameters are not substituted inside the control block
   The offset bench used {vdd} inside ``.control``, and all 30 mismatch runs failed. Control
   blocks now read supplies as node voltages (``v(vdd)``).

Empty raw files read as valid
   The raw reader returns no plots, and then uninitialised values, for an empty file or one
   cut inside its header. The measurement code checks the header and the data length itself
   before reading, so such a file fails with a clear error.

Follower model
--------------

Every figure in this section comes from the model bench run alone at the corner named
(``signoff sim signoff/runab.toml model --corner ...``), fitted to the extracted core.

Kit start-up file found no models
   The machine sets ``PDK`` to another kit, so the kit's ``.spiceinit`` loaded no PSP or
   r3_cmc devices and ngspice ran no simulation. Every run of the model bench now gets its own
   copy of the kit's ``.spiceinit``, with ``PDK=ihp-sg13g2`` and ``HOME`` set to the run folder.

Swing fit diverged
   With the open-loop gain and the clamp's knee both free, the fit of the DC sweep ran to a
   gain of 130 dB and a knee of 247 V, because the op amp approaches its output limits
   gradually. A knee fitted on the output came out at 0.2 to 0.3 V, which would have cut the
   model's loop gain by about 20 % at the bottom of a 1 Vpp tone at every frequency, where the
   transistors lose only DC gain. The knee is now fixed at 25 mV and the gain at the loop's DC
   gain, and only the two limits and an offset are fitted.

Sign of the second-order term flipped at ss_hot
   The first fit took the sign of the second-order coefficient from the phase of HD2. The op
   amp's HD2 lies at -8 to +38 deg while the model's common-mode term puts it near ±90 deg, so
   that choice was weak. Signs and starting values now come from the loop gain at 1 MHz with
   the input at 0.4, 0.9 and 1.4 V, which is the pair's own gm against the common mode. The fit
   then needs 12 to 15 model runs instead of 24.

Fit kept running near its solution
   The least-squares fit of the harmonics repeated model runs once its cost was almost zero.
   It now stops on a parameter tolerance of 1e-4 and after 30 runs at most, and fails if HD2
   and HD3 are not within 0.5 dB of the transistors'.

HD2 of the first model did not grow with frequency
   The first model took its only second-order term from the tail current against the common
   mode, fitted at 1 MHz alone. Its 5 MHz record gave HD2 of -61.7 dBc and HD3 of -55.2 dBc at
   tt against -53.3 and -60.2 dBc on the transistor buffer (``signoff sim
   datasheet/runab_datasheet.toml thd_buffer_5meg --corner tt,ss_hot --at frequency=5meg``,
   extracted core), and -60.0 and -51.5 dBc against -51.0 and -56.3 dBc at ss_hot. It was
   optimistic for HD2 by 8 to 9 dB and reached its SFDR through HD3, the wrong harmonic.

   Tones at 2, 3 and 4 MHz on the extracted op amp at tt, made once with the model bench's own
   deck outside CI, showed HD2 growing about as f^1.6 (-75.8, -66.0, -60.3, -56.5 and
   -53.3 dBc from 1 to 5 MHz) and HD3 passing through a null near 2 MHz. A capacitor added
   from the pair's tail node to vdd moved HD2 at 5 MHz linearly, from -62.8 dBc at -0.25 pF to
   -48.0 dBc at +0.3 pF, and HD3 by 1 dB at most, so the tail node is the source. Its
   capacitance takes C·dV/dt from the pair as the common mode moves. The tanh of the model
   also made HD3 about 1.8 times too strong, because the pair works in moderate inversion.

   The model now has a tail node with its capacitance and a cubic term in the limit, and the
   bench fits the four distortion terms to a 1 MHz and a 5 MHz transistor tone. HD2 and HD3
   then agree within 0.01 dB at both tones and every corner. Between them the model's HD2 is
   0.6 to 2.1 dB low (2, 3 and 4 MHz, the same deck on the fitted model of each corner, once,
   outside CI), because the transistors' two HD2 terms are about 45 deg apart from the model's
   and partly cancel. For the same reason the fitted tail capacitance, 0.14 to 0.15 pF, is
   about half of the one that the slew asymmetry gives. The stretch row sfdr_model (66 dB) is
   missed with 51.0 dB at ss_hot, and the transistors miss it by the same margin. Reaching it
   would take about 15 dB less HD2 at 5 MHz, that is a unity-gain frequency about four times
   higher or much less capacitance on the tail node. The second pole near 100 MHz rules out
   the first within the supply current, so the row stayed listed as missed. That held for the
   Miller core. The cascode-compensated core (Three attempts at the 5 MHz SFDR) moves the
   second pole and takes the output's swing off pbias instead.

Model test stalled with the tail term
   The first form of the tail term multiplied ``ddt`` of the common mode inside the limit, and
   OpenVAF turned that derivative into an extra unknown of the order of 1e9 V/s. The model's
   test deck then stalled just after its step edge. The tail is now a node of its own that
   follows the common mode through 1/(2·gm1), so ``ddt`` appears only in a linear branch.

The compensation fault moves the fitted model
   With ``tests/faults/compensation_cap_narrow.patch`` applied to a copy (Cc of 0.43 pF), the
   model bench at tt (``signoff sim signoff/runab.toml model --corner tt`` on the copy) fits a
   unity-gain frequency of 63.1 MHz against 40.1 MHz, a second pole of 30.6 MHz against
   107 MHz, and a model phase margin of 25.9 deg against 69.5 deg. The model still tracks the
   transistors (0.68 % apart), so the fault is caught by the phase margin row of the port, as
   its fault entry says. The faulty loop also raises the model's SFDR at 5 MHz to 63.3 dB,
   because the narrow Cc raises the loop gain at 10 MHz.

Three attempts at the 5 MHz SFDR
--------------------------------

The Miller core missed the stretch row sfdr_model with 51.0 dB at ss_hot, set by HD2 at 10 MHz,
and the transistor buffer alone at 5 MHz gave the same HD2. Three attempts were made on the
core, each kept only if every row still held, with the phase margin at ff_cold at 60 deg or
more and the DC gain with the input at 0.3 V at ss_hot at 68 dB or more.

Every attempt was first run on the schematic, in a copy of the project with the changed cell,
outside CI: the buffer alone at 5 MHz and ss_hot (``signoff sim datasheet/runab_datasheet.toml
thd_buffer_5meg --corner ss_hot --at frequency=5meg --schematic``), the loop bench at tt,
ss_hot and ff_cold with its three input levels, and for the later steps the offset bench with
30 samples at tt. Attempts 1 and 2 were judged there and not drawn. Attempt 1 fails a keep
condition on the schematic already, and attempt 2 is a part of attempt 3. Attempt 3 was drawn
and judged on the extracted core with the model bench and every row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 14 9 9 9 9

   * - Core, schematic
     - HD2, HD3 at 5 MHz, ss_hot (dBc)
     - PM, ff_cold (deg)
     - gain at 0.3 V, ss_hot (dB)
     - supply, tt (mA)
     - offset sigma, 30 samples at tt (mV)
   * - Miller core as signed off
     - -49.7, -56.1
     - 63.1
     - 69.9
     - 0.748
     - 1.49
   * - 1a: tail 160 uA (M7 8 units), pair two units a side
     - -55.2, -76.9
     - 67.0
     - 67.0
     - 0.832
     -
   * - 1b: as 1a, Cc 1.35 pF (30 x 30 um)
     - -57.9, -90.7
     - 53.9
     - 67.0
     - 0.832
     -
   * - 1c: as 1a, mirror 2 um long at the same W/L
     - -55.3, -77.3
     - 58.5
     - 71.1
     - 0.832
     -
   * - 2: cascode compensation, ideal 1.1 V cascode bias, M5 at 0.5 um, Cc 1.18 pF
     - -54.2, -75.7
     - 62.9
     - 77.2
     - 0.748
     -
   * - 3a: as 2, tail 240 uA (M7 12 units), pair two units a side
     - -61.8, -85.9
     - 62.9
     - 71.4
     - 0.916
     - 1.74
   * - 3b: as 3a, cascode bias from one pbias unit into a 2/2 um diode
     - -62.6, -86.0
     - 61.6
     - 74.6
     - 0.937
     -
   * - 3: as 3b, M6's gates behind Rg6 (20 kOhm rhigh), Cc 1.26 pF (29 x 29 um)
     - -68.6, -87.8
     - 62.2
     - 74.6
     - 0.937
     - 1.80

Attempt 1, sizes of the Miller core
   More tail current in a smaller pair lowers the pair's gm/ID, so the differential current
   that charges Cc at 5 MHz is a smaller share of the tail, and HD3 falls by 20 dB. HD2 gains
   5.6 dB, but the first stage's output resistance halves and the gain at 0.3 V falls to
   67.0 dB. A smaller Cc raises the unity-gain frequency and HD2 follows it, but the phase
   margin falls under 55 deg, and a longer mirror, which restores the gain, puts its pole in
   the loop (58.5 deg). No size set met both keep conditions, so attempt 1 was rejected. Its
   best figure within the conditions is the signed-off core's.

Attempt 2, cascode compensation
   Cc returns from out into the source of a cascode in the mirror's output branch (M4C), a
   low-impedance node, rather than into the first stage's output. The second pole moves from
   gm5/(C1 + CL) to gm5·Cc/(C1·CL), so a short M5 (0.5 um, C1 0.49 pF by ``make sizing``)
   raises it, and the cascoded first stage makes up the gain that the short M5 loses. The
   current buffer also blocks the feedforward path, so Rz goes. The unity-gain frequency at
   ff_cold rose from 49 to 88 MHz at the same phase margin, HD2 fell by 4.5 dB and the gain at
   0.3 V rose to 77 dB. Everything held, and attempt 3 builds on it.

Attempt 3, cascode compensation with a linear pair and a quiet pbias
   With the gain of attempt 2 in hand, the tail went to 240 uA in a pair of two units a side
   (3a, 12 dB better than the signed-off core). A real cascode bias cost 1.3 deg (3b). The last
   7 dB came from pbias. M6's 30 gates hang on pbias, and their gate-drain capacitance carries
   the output's swing onto the line that also biases the tail (M7) and the cascodes (MB0), so
   the tail current moved with the output. Rg6, about 20 kOhm in rhigh, with M6's own gate
   capacitance keeps that swing off pbias above a few MHz. The same resistor on the Miller core
   gave 4.3 dB (HD2 -54.0 dBc), and on 1a 1.5 dB. Ideal tail sources and an ideal well
   bootstrap on 1a each moved HD2 by less than 1 dB, and a source of 1 Ohm instead of 2 kOhm
   by 0.2 dB. A pair of one unit a side reached -66 dBc on the schematic, but its offset sigma
   was 5.7 mV with a 0.5 um mirror, and 2.9 mV with a phase margin of 58.5 deg with the 1 um
   mirror, so it was not taken.

   Attempt 3 was kept and drawn. On the extracted core (``signoff run signoff/runab.toml``) every
   row holds at every corner, and the model's SFDR is 75.4 dB at tt, 73.6 dB at ss_cold and
   73.2 dB at ss_hot. At ff_cold the transistor buffer gives HD2 of -74.9 dBc at 5 MHz, but the
   model bench gave no SFDR there (see Model fit of the cascode-compensated core), so the
   stretch row stood in ``signoff/pending`` as open at that corner until the model took a flat
   share of HD2 (see Flat share of HD2 at ff_cold), with which it gives 75.0 dB there.

Cascode-compensated core: overshoot on upward changes
   The select bench now prints the pad's excursion beyond the two levels of every change. On
   every upward change the pad overshoots the new level by 0.23 to 0.25 V for about 5 ns at
   tt (13 and 22 mV on the Miller core at tt and ff_cold). M6 limits the rising slew
   (600 uA into the load) below the first stage's limit (240 uA into Cc), so the pair drives
   the first stage's output and xb to within 50 mV of vss while the output slews, and Cc's
   plate on xb has to be recharged before M5 takes over again. Downward changes do not
   overshoot. A source follower from vdd with its gate on vcn (12/0.5 um) held the first
   stage's output and halved the overshoot (133 mV at tt) at a cost of 1 deg of phase margin
   and 0.5 dB of gain. It was not taken, and the datasheet gives the excursion.

Model fit of the cascode-compensated core
   With the new core the model bench failed at every corner on its harmonic fit. The fit
   started the tail capacitance from the difference of the rising and falling slew rates, 1.8
   to 2.0 pF here, where the fits land at 0.05 to 0.15 pF, because M6 now sets the rising
   slew. The fit starts from 0.1 pF, and may take 60 evaluations instead of 40. At ss_hot the
   transistors' HD3 also lay 0.87 dB above what a tanh limit gives, so a3 may now go down to
   -1/3, which lumps the cubic of the stages after the pair into the limit. With both, the fit
   holds at tt, ss_cold and ss_hot on the extracted core.

   At ff_cold the extracted core's HD2 rises by 12.9 dB from 1 to 5 MHz. The model's HD2 terms
   rise at least as the frequency (14 dB), because the common-mode term and the tail node's
   term stand in quadrature, so the fit stops at 0.54 dB from both tones against its bound of
   0.5 dB. The schematic's HD2 rises by 15.0 dB there, and its fit holds. A low-pass filter
   in front of the common-mode term and a nonlinear input capacitance, each fitted as a fifth
   term in a copy outside the project, did not reach the bound within 120 and 80 evaluations,
   and the loop runs show the common-mode term flat from 0.5 to 10 MHz. The model bench now
   prints the loop and slew figures when the harmonic fit misses, with a note, and leaves out
   the figures of the tones and the record, so model_ugf is judged at every corner and
   sfdr_model shows as not measured at ff_cold.

   The miss depends on small changes of the core. With Cc drawn 28 um square the extracted
   core's HD2 rises by 13.1 dB from 1 to 5 MHz at ff_cold, the fit holds and the model gives
   74.8 dB there, but the phase margin at ff_cold falls to 61.2 deg. With 30 and 31 um the fit
   misses by 0.62 and 0.70 dB, at 66.2 and 68.5 deg (``signoff sim signoff/runab.toml model
   loop --corner ff_cold`` on copies of the project, outside CI). Cc stays at 29 um, because a
   smaller Cc would give up phase margin for the model's sake.

Flat share of HD2 at ff_cold
   The transistor tones of the model bench were rerun at ff_cold on copies of the bench's own
   decks, outside CI, with reltol 1e-4, 1e-5 and 1e-6 at steps of 1, 0.5 and 0.25 ns, and once
   with vntol 1e-9 and abstol 1e-15. HD2 moved by at most 0.011 dB and HD3 by at most 0.03 dB
   (HD2 -87.88 dBc at 1 MHz and -74.95 dBc at 5 MHz throughout), and the rise of HD2 from 1 to
   5 MHz stayed at 12.93 to 12.94 dB, so the miss is the model's and not the simulator's.

   A second-order term after the dominant pole, inside the loop, was tried first in a copy of
   the model; its HD2 rose by 14.05 dB from 1 to 5 MHz in phase with the common-mode term, so it
   could not flatten the rise. An input error in the square of the common mode, e2·vcm², added
   to the pair's drive, keeps an HD2 that the loop leaves flat (0.3 dB over the same span) and
   stands in quadrature with the common-mode term. e2 therefore follows in closed form from the
   two HD2 levels, with no fifth free parameter: the rising share grows fivefold from 1 to
   5 MHz, and the rest of the 1 MHz level is flat. Where HD2 rises by the whole ratio or more,
   as at tt, ss_cold and ss_hot, e2 is zero and the fit is the one before. At ff_cold e2 is
   7.7e-5 /V and the fit holds within 0.01 dB, and the model gives an SFDR of 75.0 dB there
   (``.ci/run``).

   With e2 set, the fit at ff_cold needed 70 evaluations, because the tail capacitance's optimum
   lies on its bound of zero and the fit creeps towards it after the harmonics already agree
   within 0.02 dB. It may now take 100 evaluations instead of 60. The bound stays 0.5 dB. e2
   freed as a fifth fitted parameter fitted exactly but took 77 evaluations (scratch fits once,
   outside CI), so it is set from the levels instead. Keeping the fit's best point when the
   evaluations run out was also tried and not kept, because the fit must converge.

   e2 is a stand-in fitted to the two tones and not the transistors' mechanism. In DC sweeps
   at ff_cold (the extracted core and the model with e2 of 7.6e-5 /V, once, outside CI), the
   transistors' static HD2 is -114.5 dBc while the model's is -94.3 dBc of the opposite sign,
   so below 1 MHz the model's HD2 levels off near -94 dBc where the transistors' keeps falling.
   Between 1 and 5 MHz the model's HD2 phase runs from 61 to 81 deg against the transistors'
   57 to 29 deg. The long record is read at 5 MHz, where the levels agree.

Offset bench: bias check
   The offset bench's sanity flag (bias_sane, printed only) took the pair's vsg below 1.3 V and
   the supply below 1.0 mA. The new core runs its pair at 1.32 V and the port at 0.94 mA, so
   the window is now 1.6 V and 1.2 mA, the supply limit.

Sizing: no 0.5 um curve
   ``scripts/sizing.py`` stopped at M5 and the cascodes, because the gm/ID tables held no nmos
   curve at 0.5 um. ``scripts/gmid.py`` now sweeps it too.

Decoder logic and its flow
--------------------------

Older cell Liberty in the flow's platform
   The stock platform for the kit reads its own copies of the cell Liberty, an older release
   with other tables and footprint names. The flow configuration sets the typical, slow and
   fast files to the kit's own, so that repair and the final timing use the same views.

Filler is placed after the routing check
   The stock flow adds filler after detailed routing, so its DRC report never sees the filler
   cells. The filler list therefore holds no decap cells, which could break the routing
   rules unseen.

An unconstrained output reads as infinite slack
   An output without an output delay reports an infinite slack, which would pass a bound of
   0 ns. The flow script checks the setup and hold slack of every output and fails on any that
   is not finite. Removing one output delay by hand made the script fail, as it should.

Ports on opposite edges
   The pin placer put the outputs on the north edge and the inputs on the south, so one net
   runs about 200 um across the core. The slack is not affected. A block for integration
   would pin its ports to the edge that faces the switches.

Measures do not run on a noise analysis
   The first noise bench took its densities with ``meas noise``, which ngspice refuses (measure
   is limited to tran, dc, sp and ac), and a ``save`` line left the noise analysis with no data
   at all. The bench now saves nothing and reads the densities at fixed points of its sweep
   (points 20 and 80 of 20 a decade from 100 Hz are 1 kHz and 1 MHz), and prints those two
   frequencies so that a changed sweep shows.

A missed stretch row cannot stand under its own key
   ``signoff run`` fails a pending row under which nothing fails, and a missed stretch row
   fails nothing, so ``runab:spec:sfdr_model`` was refused in the first whole run. The row is
   kept in ``signoff/pending`` under the project's own key ``stretch:sfdr_model``, with its
   best figure, until the row was met at every corner.

Budget check at the extremes
----------------------------

The thd and loop benches were run once at ss_hot and ff_cold on the schematic
(``make corners-once``), to check the budgets before the corners are closed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - Budget
   * - THD at 1 MHz, 1 Vpp
     - -67.6 dBc (HD2 -68.7, HD3 -75.4)
     - -74.3 dBc (HD2 -74.7, HD3 -85.0)
     - -65.5 dBc at ss_hot
   * - Open-loop DC gain
     - 78.8 dB
     - 80.4 dB
     - 70 dB at the worst corner
   * - Unity-gain frequency
     - 31.6 MHz
     - 50.6 MHz
     - 35 MHz at tt
   * - Phase margin
     - 73.6 deg
     - 64.2 deg
     - 60 deg at ff_cold

Both fixes hold. The THD at ss_hot is 2 dB better than its budget, with HD2 dominant as
expected. Phase margin is lowest at ff_cold, as budgeted, and 9 deg above the 55 deg limit.
The stretch row (-70 dBc) is missed at ss_hot by 2.4 dB.

Layout of the op amp core
-------------------------

``layout/runab_opamp.py`` draws the core with gdstk from the kit's PCells, each generated alone
in KLayout by ``layout/pcell.py``, and ``make layout`` writes ``build/gds/runab_opamp.gds`` and
the picture ``doc/figures/runab_opamp_layout.png`` (``layout/plot.py``). The cascode-compensated
core (see Three attempts at the 5 MHz SFDR) is 154.5 x 75.2 um.

.. list-table::
   :header-rows: 1

   * - Part
     - Arrangement
   * - M1, M2
     - two rows of four 5-finger units, D A B D over D B A D (A is M1, B is M2, D a dummy with
       every terminal on vdd), with the inp and inn lines between the rows. The upper dummies
       reach vdd through the lower ones, because M7 covers the row above them.
   * - M3, M4 and M3C, M4C
     - two rows of ten two-finger units in the same columns, D A B B A A B B A D, the mirror
       (1 um) above its cascodes (0.5 um), dummies on vss. Four Metal2 buses run through the
       cascode row (xa, xb, mirror, first) and two through the mirror row (xa, xb).
   * - M5
     - one row of 45 fingers of 7.2/0.5 um with its gate bar below
   * - M6, M7, MB0
     - three rows of 30 fingers of M6 in the pair's well, M7 as one row of 18 fingers of
       18.9 um above the pair, and MB0 beside the upper pair row with its gate on M7's bar
   * - MB1, Rg6, power-down switches
     - MB1 between the mirror rows and M5, Rg6 (rhigh) in an opening of the thick-oxide marker
       under M5's row, the three switches in a row under the cascodes
   * - Cc
     - the MIM at the east edge, its bottom plate reached from xb in Metal5
   * - ties
     - ptap1 rails above and below the NMOS rows, ntap1 rails across the well and a vertical
       ntap1 tie up the west edge, joined at both ends in Metal2

``signoff run signoff/runab_opamp.toml`` gives SIGNOFF PASS: DRC clean, LVS matched, 713 fF
of extracted wiring capacitance and 11611 um² of area. The phase margin of the core alone on
its bench, extracted layout, is 63.5 deg at ff_cold and 73.0 deg at the best corner
(``signoff run signoff/runab_opamp.toml``).

Core: latch-up distance after M7 doubled
   M7 went from 4 to 12 units, drawn as 18 fingers of twice the unit's width. The first DRC run
   failed LU.a at three points of the upper pair row and M7's lower edge, which lay more than
   20 um from the nearest ntap1 rail. A vertical ntap1 tie up the west edge of the well fixes
   it. It starts and ends 0.5 um inside the rails, because a tie that overlapped them merged
   their contacts into bars (CntB.a1, CntB.b, CntB.b2).

Core: upper dummies and metal spacing
   The upper pair row's dummies can no longer reach vdd_top past M7, so their strips run down
   to the lower dummies. Their gate bars then sat 0.09 um from the last strip (M1.b). A
   dummy's gate bar now spans every one of its strips, which are all on vdd anyway. The pd
   line moved to Metal2 to cross the cascode dummies' vss strips, and started 0.2 um from the
   west Metal2 strap (M2.b). It now starts 0.1 um further east.

Mismatch
--------

On the Miller core, the offset bench was run once with 30 fixed-seed samples at ss_hot and
ff_cold as well as at tt (``signoff sim signoff/runab.toml offset --corner ss_hot,ff_cold``, and the offset row of
``signoff run signoff/runab.toml`` at tt). The mean is the systematic part plus the sample mean
of the draws. The schematic figures were taken before the layout existed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted core: sigma, mean
     - Extracted core: range
     - Schematic: sigma, mean
   * - tt
     - 1.05 mV, -0.27 mV
     - -2.48 to 1.83 mV
     - 1.49 mV, 0.51 mV
   * - ss_hot
     - 1.05 mV, -0.26 mV
     - -2.48 to 1.85 mV
     - 1.48 mV, 0.51 mV
   * - ff_cold
     - 1.05 mV, -0.27 mV
     - -2.46 to 1.78 mV
     - 1.47 mV, 0.51 mV

The extracted netlist holds one device a finger, each with its own mismatch draw, where the
schematic holds one device a unit, so the same seed gives other draws on the two netlists.

With the cascode-compensated core the offset sigma over 300 samples at tt is 1.72 mV on the
extracted port (``make offset-300``), against 1.83 mV by hand from the kit's mismatch
parameters (``make sizing``: 0.52 mV for the pair and 1.19 mV for the mirror a device, referred
to the input, the mirror's share scaled by gm3/gm1). The mirror now carries 120 uA a side in
the same 43 um² and sets most of the offset.

The project row function_mismatch runs the whole port with 30 draws at tt. With the extracted
core its worst settled error is 4.25 mV (sample 18, ``signoff sim signoff/runab.toml function
--corner tt``), against 1.32 mV without mismatch.

Enable
------

On enable the pad rises from the 1.5 V that the board load holds to about 2.2 V before it
settles to the selected input (design review, R9). M6 conducts from pbias before the first
stage controls M5. The function bench prints the peak of the pad between the enable edge and
the first channel change, and the time from the edge until the pad stays within 1 mV of in0
(0.3 V). From ``signoff sim signoff/runab.toml function --corner tt,ss_hot,ff_cold --samples
0``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad peak, extracted core
     - Settled to 1 mV, extracted core
     - Pad peak, schematic
     - Settled to 1 mV, schematic
   * - tt
     - 2.182 V
     - 285 ns
     - 2.127 V
     - 282 ns
   * - ss_hot
     - 2.169 V
     - 306 ns
     - 2.115 V
     - 299 ns
   * - ff_cold
     - 2.189 V
     - 265 ns
     - 2.126 V
     - 264 ns

The schematic figures were taken before the tail switch of the op amp was added. Nothing in
the specification bounds either figure, so the datasheet gives both.

The table above is the Miller core's. In the cascode-compensated core M6's gates hang on pbias
through Rg6, and with their own capacitance they turn M6 on some 70 ns after M7 and MB0, once
the first stage holds M5 (design review, R12). The pad rises by at most 23 mV above the level
that the board holds, with 1 pF. It falls from there to in0 and undershoots it by up to
0.11 V with 1 pF. The
function bench prints the lowest point as enable_low_v. From ``signoff sim signoff/runab.toml
function --corner tt,ss_cold,ss_hot,ff_cold --at cload=1p,7.5p,30p,100p --samples 0`` (the
second half of ``make load-sweep``), extracted leaves:

.. list-table::
   :header-rows: 1

   * - Load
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

Each range runs over the four corners. The peak is the 1.5 V that the board holds at the
enable edge, plus at most 23 mV.

Crossings
---------

Each block's shortest bench was run once at four crossings of the ranges with ``make
crossings``, which uses ``crossings/runab_crossings.toml`` (the sign-off configuration and four
more corners), with every leaf extracted from its layout and the cascode-compensated core. The
disabled bench sets 85 C through its rows, so there only the process, supply and passives of
the crossing apply.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 3.6 V, -40 C, wcs
     - ff, 3.0 V, 85 C, bcs
     - ff, 3.0 V, 85 C, wcs
     - ss, 3.6 V, -40 C, bcs
   * - Isolation at 10 MHz
     - 102.0 dB
     - 97.6 dB
     - 97.6 dB
     - 102.0 dB
   * - Supply current, enabled
     - 0.943 mA
     - 0.931 mA
     - 0.931 mA
     - 0.943 mA
   * - Supply current, disabled
     - 0.005 uA
     - 0.009 uA
     - 0.009 uA
     - 0.005 uA
   * - Pad leakage, disabled
     - 15.5 nA
     - 24.0 nA
     - 26.5 nA
     - 14.3 nA
   * - Settled pad error
     - 0.93 mV
     - 0.50 mV
     - 0.69 mV
     - 0.72 mV
   * - Pad on enable: peak, lowest, settled to 1 mV
     - 1.503 V, 0.241 V, 267 ns
     - 1.503 V, 0.247 V, 301 ns
     - 1.502 V, 0.258 V, 285 ns
     - 1.502 V, 0.230 V, 269 ns
   * - Select change: peak source current
     - 145.3 uA
     - 94.4 uA
     - 96.2 uA
     - 142.6 uA
   * - Select change: lowest mux_out
     - 0.175 V
     - 0.206 V
     - 0.209 V
     - 0.174 V
   * - Select change: outgoing source current
     - 50.6 uA
     - 29.6 uA
     - 29.5 uA
     - 50.7 uA
   * - Select change: uninvolved source current
     - 1.13 uA
     - 0.65 uA
     - 0.65 uA
     - 1.13 uA
   * - Select change: pad below / above the levels
     - 192 / 233 mV
     - 148 / 244 mV
     - 146 / 230 mV
     - 194 / 258 mV
   * - DC gain, input at 0.3 / 0.9 / 1.5 V
     - 77.3 / 82.5 / 84.7 dB
     - 73.8 / 80.2 / 81.7 dB
     - 73.8 / 80.2 / 81.7 dB
     - 77.3 / 82.5 / 84.7 dB
   * - Phase margin, input at 0.9 V
     - 73.2 deg
     - 61.3 deg
     - 70.2 deg
     - 65.1 deg
   * - Unity-gain frequency, input at 0.9 V
     - 98.9 MHz
     - 96.3 MHz
     - 83.6 MHz
     - 114.7 MHz
   * - THD, centre at 0.8 / 0.9 / 1.0 V
     - -81.8 / -83.0 / -84.5 dBc
     - -85.4 / -83.7 / -81.4 dBc
     - -85.3 / -83.6 / -81.2 dBc
     - -82.6 / -83.8 / -85.3 dBc

Every block works at the crossings and every row is met there, so no project row was added for
them. The lowest phase margin, 61.1 deg with the input at 0.3 V, comes with fast MOS at 3.0 V,
85 C and bcs passives, which the four sign-off corners do not hold. The Miller core, run the
same way before, gave THD of -72.0 to -76.7 dBc, phase margins of 62.6 to 75.3 deg and an
enable peak of 2.07 to 2.29 V at the same crossings.

Layout of the leaves
--------------------

The mux, the bias mirror, the pad stage and the decoder are drawn by scripts of their own under
``layout/``, with the same helpers as the op amp core (``layout/draw.py``): PCells generated
one at a time in KLayout, placed, and wired with straight rectangles. ``make layout`` writes
every GDS under ``build/gds/`` and ``make pictures`` redraws the pictures under
``doc/figures/``. Each leaf has a configuration of kind analog, and ``signoff/runab.toml``
extracts all five. Area and wiring capacitance are those of ``signoff run`` on each
configuration in ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 14 62 12 12

   * - Block
     - Arrangement
     - Size (um)
     - Wiring (fF)
   * - runab_mux
     - one row a channel, 20.8 um high: the two series NMOS either side of the shunt, the two
       PMOS above them in a well strip with its ntap1 rail, a ptap1 rail between every two
       channels and at both ends. The inputs enter on the west edge in Metal2 and ``out`` is a
       Metal3 column on the east edge. The gate lines run west in Metal2 to Metal3 trunks that
       go to the south edge and cross only the inputs of the channels below.
     - 29.6 x 86.7
     - 177
   * - runab_bias
     - D N1 MD N2 D between two ptap1 rails (8.2/2 um units, dummies on vss), so the mirror's
       centroid is the diode's. The pbias diode is one pmosHV of the M6 and M7 unit
       (28.35/2 um, three fingers) in the same orientation as M7, with the pull-ups beside it.
     - 28.9 x 29.7
     - 35
   * - runab_pad
     - Rs outside the thick oxide, with current running west to east, and a 5 um Metal2 pad
       line over both clamp drains to the east edge. Each clamp sits in a ring of its own (ptap
       for the NMOS, ntap in its own well for the PMOS), gate and source tied to the ring.
     - 27.0 x 12.8
     - 15
   * - runab_ctrl
     - the 188 devices in gate rows on shared rails, the nets in horizontal Metal3 tracks in the
       channels between the rows, one track a net, reached by Metal2 stubs. gn, gp, sh, pd and
       pdb leave on the north edge, en, sel0 and sel1 on the south edge.
     - 85.4 x 107.5
     - 1025

Decoder: outgoing shunt on early after extraction
   The first extraction of the decoder gave a negative gap at tt on the changes 3 to 0 and 1
   to 2 with sel0 leading: the outgoing channel's shunt rose past 0.4 V 6 to 7.5 ns before its
   series switches were off. sh is held low only by the 0.3/2 um pull-down of its delay cell,
   and parallel tracks coupled up to 12 fF from shunt2 onto sh3. Each sh track and column now
   has a vss shield on both sides.

Decoder: series gap after the shunt shields
   With the shunts shielded the series gap came to -2.6 ns on the changes into channel 3.
   go3 coupled 16 fF onto gn3, so its edge lifted gn3 past 0.4 V about 35 ns before the slow
   rise of the delay cell. gn and gp are shielded as well, and no other net couples more than
   6 fF onto them. The gap is now 19.0 ns at ff_cold, 31.5 ns at tt, 38.7 ns at ss_cold and
   49.5 ns at ss_hot (extracted decoder and mux, ``signoff run signoff/runab_ctrl.toml``).

Decoder: disabled current set by gmin
   The same disabled decoder gave 1.49 nA or 0.096 nA at ss, depending on how ngspice reached
   its operating point, because the default gmin of 1e-12 S adds about 1.4 nA over the
   decoder's nodes. The ctrl bench sets gmin to 1e-15 S, so its figure is the devices' own
   leakage (1.9 nA at ff_cold, 85 C).

Bias: well enclosure of the ntap rail
   The first bias layout failed NW.e1: in thick oxide the well must enclose an ntap by
   0.62 um, and the rail had 0.5 um at its west end. The well now starts 0.8 um beyond the
   rail.

Benches: a measure window outside the run
   A measure whose window lies outside the run gives exactly 0 and no error. The bias, pad and
   ctrl benches start each measured value from one that it cannot take, count a value left
   there or exactly 0 as a failed measure, and then print no figure. The pad bench also takes
   the single AC point as a scalar and reads the transient's results as ``tran1.*``, because
   ngspice refused to index a one-point vector and the ``ac`` run hides the earlier plot.

Mux: THD share at ss_hot
   With the follower of the Miller core, the mux alone gave -76.7 dBc at ss_hot against its
   budget of -76 dBc (-76.3 dBc on the schematic), HD2 at -77.5 dBc and HD3 at -85.1 dBc, and
   -80.0 to -87.0 dBc at the other corners; with the cascode-compensated core it gives
   -81.4 dBc (see Mux THD share: a figure left from the Miller core). The second switch of each channel already has ``out`` on its inner strips, since
   out carries the junctions of all four channels, and moving strips between the input and
   mid leaves the junction on the signal path unchanged, so the drawing has no more to give.

Mirror of the op amp in common centroid
   The mirror was drawn D A B A B A B A B A B D, whose M3 and M4 centroids lie 2.48 um apart.
   Five units a side cannot be placed in one row with a common centroid, so M3 and M4 are now
   four two-finger units a side of 10.75/1 um, the same 43 um, drawn D A B B A A B B A D. The
   core stays 157.7 x 67.2 um, the phase margin of the core alone is 63.4 deg at ff_cold, and
   the offset sigma over 30 samples at tt is 1.30 mV, against 1.05 mV from the earlier draw
   (``signoff run``). A 30-sample sigma is itself uncertain by about 13 %.

Layout of the macro
-------------------

``layout/runab.py`` reads the five leaves' GDS files from ``build/gds/``, places them and
draws straight wiring between them, with the same helpers as the leaves, and writes the
macro's LEF from the same coordinates. ``make layout`` draws it after the leaves. The datasheet
gives its arrangement and pins. On its first run the macro matched its schematic in LVS, and
its LEF passed.

Macro: contacts at the corners of the tie ring
   The ring of ptap1 around the decoder failed Cnt.b at its four corners: the side bars butt
   on the ends of the top and bottom bars, and each PCell centres its contacts in its own bar,
   so contacts of two bars came closer than 0.18 um. A gap of 0.3 um between the bars then
   failed pSD.b (a pSD notch under 0.31 um). ``ring`` in ``layout/draw.py`` now takes a gap,
   0.5 um in the macro, which clears both; the pad stage's rings keep their butted bars, which
   pass there.

Wire loads of the benches that break the loop
   ``make wiring`` sums every capacitor of the macro's flat extraction on each net between the
   leaves (``signoff extract``, the netlist that ``signoff run signoff/runab_port.toml`` checks
   in pex), and the same for each leaf extracted alone, so each net splits into its wiring
   inside the leaves and between them. A bench that simulates some leaves extracted takes the
   rest of the net as a capacitor. The estimates were 40, 60 and 20 fF on mux_out, out and
   pbias; the macro adds 1.0, 2.7 and 16.3 fF between the leaves. With the flat values the
   phase margin and the gains moved by 0.1 deg and 0.1 dB at most.

Mux THD share: a figure left from the Miller core
   The datasheet gave the mux's own row, mux_thd, as -76.7 dBc at ss_hot, a figure recorded on
   the Miller core and not renewed with the cascode-compensated core. Rerun once on that core
   with the old estimates (40, 60 and 20 fF, a copy of the deck outside CI) it gives -81.0 dBc,
   and with the macro's wiring -81.4 dBc (``.ci/run``).

Break-before-make on the flat macro
   The gap measurement of the decoder's bench is now a control file of its own,
   ``benches/include/gap.control``, which ``ctrl_gap.sp`` and the port's select bench both
   include, the select bench after naming the twelve switch drives as the macro wires them
   (``xdut.gn0`` and so on). The port's row select_gap holds it at 0 ns or more. With the
   select bench's 1 ns step the flat macro gives 19.4 ns at ff_cold against 19.0 ns from the
   decoder on the mux alone at 0.25 ns.

Differential I/Q pair
---------------------

The pair's new blocks, the input follower and the fully differential amplifier with its CMFB,
were sized by hand first: ``make sizing`` prints their hand values from the gm/ID tables and
checks the cells against them. The simulated figures beside them come from ``signoff run
signoff/runab_iq.toml`` at tt (new blocks on their schematics, reused leaves extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated, tt
   * - follower DC gain into its string (4R/3 = 26.7 kOhm), inputs at 0.9 V
     - 84.2 dB
     - 80.1 dB
   * - follower GBW against its loop's crossover
     - 77.9 MHz
     - 67.9 MHz
   * - follower phase margin with Cc = 1.5 pF
     - 86.8 deg
     - 74.9 deg
   * - FDA DC gain with the network and pads
     - 85.6 dB
     - 85.6 dB
   * - FDA differential crossover, phase margin
     - 30.1 MHz, 85.8 deg
     - 29.2 MHz, 94.5 deg
   * - CMFB crossover, phase margin
     - 23.8 MHz, 72.9 deg
     - 25.2 MHz, 68.2 deg
   * - offset sigma of each follower, of the FDA at its input
     - 0.84 mV, 0.84 mV
     - 0.84 and 0.87 mV, 0.71 mV (30 samples)
   * - differential offset sigma at the pads
     - 2.06 mV
     - 1.69 mV
   * - output common-mode sigma
     - 1.26 mV
     - 0.98 mV
   * - supply current, enabled
     - 1.46 mA and the bias
     - 1.568 mA

The follower's simulated gain and crossover lie 4 dB and 10 MHz under its hand figures, and
its phase margin 12 deg under; the causes are not separated, and each figure stays well inside
its row.

The follower first had no pdb port, its power-down clamps being NMOS on pd alone, as in
runab_opamp; it took one when power-down came to pull M6's gates to vdd (Power-down of the
output sources, below). The FDA's amplifier and its resistor network are files of their own,
``runab_fda_amp`` and ``runab_fda_network``, which the loop bench opens between them and the
pair's top cell instantiates directly. A configuration that lists a parent hides its
children's layouts, so behind a wrapper every deck of the pair would have kept the FDA's
schematic once the two were drawn (design review B5).

Pair: pad current while disabled, from floating compensation plates
   The first disabled bench gave 83 nA of pad current at its worst, against 100 nA. The
   current was not a leakage: each
   follower's output and each FDA output follow the pads through the resistor network and the
   pad stage while disabled, and the far plate of each Cc (xb in the follower, xp and xn in
   the FDA) was left floating, so the capacitors discharged into the pad over tens of
   microseconds. Each far plate now has its own pd clamp, and the figure is 7.19 nA.

Pair: output common mode under mismatch with a two-unit CMFB amplifier
   With two 46.75/0.8 um units a side in the CMFB amplifier (gm/ID about 8.5, 75 um2 a side)
   the 30 samples of the offset bench put the pads' common mode at mean plus or minus three
   sigma from -6.15 to 5.06 mV, over the 5 mV of the project row iq_cm_offset_3sigma. The
   amplifier's own offset and the loads' mismatch against its diodes, divided by its gm, both
   pass to the common mode unattenuated. Four units a side, as the FDA's pair, at gm/ID about
   11 bring it to -3.39 to 2.50 mV (worst sample 2.18 mV against 10 mV), with the CMFB's phase
   margin at 65.2 deg at worst. The gm that the loads see stays at half the pair's, which
   design review Q8 asks for.

Pair: the planted fault's first row
   The fault ``cmfb_inputs_exchanged`` turns the CMFB loop positive, so the outputs run to a
   rail. It was first aimed at a row whose bench then printed no figure, which is not a clean
   catch: a fault counts only when the row fails on a value. It now aims at
   iq_cm_error_mismatch, whose operating point prints 1495 mV off vocm in every sample.

Pair: the fault's patch left behind by the cell
   The first whole ``signoff run signoff/runab_iq.toml`` after the CMFB amplifier went from two
   to four units a side ended in SIGNOFF FAIL on the faults check: the patch of
   ``cmfb_inputs_exchanged`` still named the two-unit lines and no longer applied. The patch
   was written again from the four-unit cell, exchanging the inputs of all eight units, and
   the next run caught the fault.

How the FDA's gain row is read
   The row iq_fda_dc_gain asks for the open-loop gain of the FDA with its network and pads.
   The loop bench breaks the differential loop at both outputs, so its DC loop gain is that
   gain times the network's feedback factor. The voltage run also writes the summing nodes,
   and ``python3 -m runab.measure iq_loop`` divides by their ratio to the outputs at the
   lowest frequency (-6.02 dB at every corner). ``tests/test_loop.py`` checks the command on
   four two-pole loops of known gain, one behind a divider of 1/2.

Break-before-make on two muxes
   The gap check of ``benches/include/gap.control`` now takes the times and channels of the
   select changes from the deck that includes it, so the pair's select bench, whose one select
   bit makes changes between channels 0 and 1 only, shares it with ``ctrl_gap.sp`` and the
   port's select bench. The decoder drives both drawn muxes there: 18.4 ns at ff_cold, against
   19.4 ns with one mux in the port.

Enable time of the pair
   The pads settle within 1 mV 0.91 to 1.14 us after enable on the first cut, about twice the
   plan's 0.5 us (design review Q9 and R19). One run of the function deck at ss_hot with the
   leaves extracted and more nodes saved (a copy of its run folder, outside CI) took the pads
   1.07 us: the followers settle within 1 mV at 0.53 us and padp - padn at 0.56 us, and what
   is left is the pads' common mode, 4.3 mV low at 0.6 us and decaying with about 0.28 us.
   pbias, charging the 73 pbias units from 20 uA, is still 39 mV off at 0.6 us and within 1 mV
   only at 1.35 us, decaying with about 0.2 us. A second run of the same copy with pbias forced
   to its final value at enable, a diagnostic only, settled the followers at 0.26 us and the
   difference at 0.33 us, but the pads still at 0.90 us. So pbias's charge costs about 0.16 us
   of the enable, and the rest is the common-mode loop's start: while disabled the CMFB
   amplifier's input cm is held at vss, and on enable the 200 kOhm averaging resistors charge
   it and the sense pair's gates behind the 0.5 pF bypass capacitors, which leaves a tail in
   the pads' common mode. Holding cm at vocm instead of vss while disabled would shorten it; it
   was not done, because no row bounds the enable time and the function bench's 3 us windows
   hold it with room.

Power-down of the output sources
--------------------------------

On disable the port's pad was driven almost to the supply before it went high-Z (design
review R21). The function deck with a disable from in3 (1.5 V) and one from in0 (0.3 V),
run on the flat macro before the fix (a worktree of the last commit without it, outside CI),
took the pad to 2.82 V at tt, 2.93 V at ss_cold, 2.98 V at ss_hot and 2.51 V at ff_cold from
1.5 V, and from 0.3 V to 1.70, 1.81, 2.06 and 1.44 V. pd grounds M5's gate at once, while
M6's 30 units follow pbias through Rg6 for about 140 ns and drive out and the pad upward. The
pair's pads rose in the same way (R20), to 2.61 V at ss_hot.

Power-down now pulls pbias6, the gates' side of Rg6, to vdd with a PMOS of its own on pdb
(XMPU6) in the op amp core, in each follower and in the FDA, where one serves both sides. The
port's function deck on the op amp's schematic at ss_hot sized it, disabling from 1.5 V:

.. list-table::
   :header-rows: 1

   * - XMPU6, XMPD
     - Pad's highest level after the disable
   * - 4 um, 1 um
     - 1.624 V (124 mV above 1.5 V)
   * - 10 um, 1 um
     - 1.578 V (78 mV)
   * - 20 um, 1 um
     - 1.560 V (60 mV)
   * - 10 um, 0.3 um
     - 1.547 V (47 mV), 43 mV at ff_cold; the pad dips 11 mV below 1.5 V

The decoder's pd and pdb switch within 2 ns of each other, and XMPD (1 um) took M5's gate from
0.76 to 0.39 V in 4 ns, so M5 let go of out before M6 was off, however wide the pull-up. At
the minimum width, 0.3 um, XMPD keeps M5 on for a few more nanoseconds, which halves the rise
for a dip of 11 mV; the core has XMPU6 at 10/0.4 um and XMPD at 0.3 um. In the follower and
the FDA the pull-up's size and XMPD's hardly matter (2.5 to 6.6 mV of rise over eight
combinations at ss_hot), so they keep XMPD at 1 um with XMPU6 at 10 um. Both pads of the pair
then fall by 130 to 165 mV below the lower of their level and 1.5 V within 20 ns of the
disable, whatever those sizes (126 to 146 mV at ss_hot over the same combinations): both
followers' outputs drop by up to 0.43 V as their bias collapses, and couple into the outputs
through Cin and Cf. No row bounds the dip, and the datasheet states it. With every leaf of the pair extracted
the dip is 143 to 168 mV over the corners (``.ci/run``, iq_function).

The function benches print the pads' highest and lowest level after each disable, and the
project rows disable_rise (``signoff/runab.toml``, on the flat macro) and iq_disable_rise
(``signoff/runab_iq.toml``) hold the highest at most 0.1 V above the higher of the level before
and the board's 1.5 V at every corner. Each figure is floored at zero, because a pad that
stays inside that bound has no excursion beyond it. The datasheet gives the figures of
``.ci/run``.

The bias's own configuration simulates the op amp core's schematic on pbias, and with the
pull-up there its disabled current at ff_cold, 85 C fell from 1.7 nA to 0.096 nA (``.ci/run``,
row bias_disabled_current). The cause was not separated.

Layout of the pair's leaves
---------------------------

The follower, the FDA's amplifier and its network are drawn by ``layout/runab_iq_follower.py``,
``layout/runab_fda_amp.py`` and ``layout/runab_fda_network.py``. The follower has the op amp
core's topology, so the core's drawing became one routine of ``layout/draw.py``,
``two_stage``, which both scripts call with their sizes; redrawn through it the op amp core's
GDS is equal to the one drawn before, layer by layer. Each leaf has a configuration of kind
analog on its locked row of the pair's loop bench, which lists the leaf alone with its layout.
The loop bench includes the other blocks' schematics itself, so there they stay schematics,
while ``signoff/runab_iq.toml``, which lists every leaf, drops those includes and extracts all
of them.

.. list-table::
   :header-rows: 1
   :widths: 16 60 12 12

   * - Block
     - Arrangement
     - Size (um)
     - Wiring (fF)
   * - runab_iq_follower
     - the core's arrangement: the pair D A B B A D over D B A A B D, the mirror (2 um) over
       its cascodes in one column a unit, D A B B A A B B A D; M5 one row of 24 fingers, M6
       two rows of 9 fingers on one gate bar, M7 18 fingers of 9.45 um; the four power-down
       switches in one row, Cc 31.6 um with its top plate on out
     - 127.1 x 66.0
     - 473
   * - runab_fda_amp
     - the p side west and the n side east, mirrored about the axis. The input pair in one
       row in the tail's own well, D B A A B A B B A D; the loads and the CMFB diode units in
       one row of 10/2 um units, D p n c r n p r c c r n p r c p n D, every group's centroid on
       the axis, with each cascode in its load's column; the CMFB pair in its own well,
       D S R R S S R R S D; M5 and M6 at the outer ends, Cc at the top corners, the averaging
       resistors (8 stripes, 7 bends) one above the other between their series gates
     - 175.2 x 125.4
     - 1419
   * - runab_fda_network
     - ten rppd strips of 2 x 77 um in one row at a 3 um pitch, D Rin_p Rf_p Rf_n Rin_n Rin_n
       Rf_n Rf_p Rin_p D, each resistor two strips in series, inside a ptap1 ring; the tracks
       below in the order inp, sump, outn, a vss shield, outp, sumn, inn; the four capacitors
       in a 2 x 2 group, Cin_p and Cf_p on one diagonal (sump), Cin_n and Cf_n on the other
     - 101.7 x 100.7
     - 314

Follower: the last contact of the longer mirror
   The core's routine ended the mirror's Metal1 gate bar at the cascode's last gate; with the
   follower's 2 um mirror the mirror's own last contact was left uncovered (Cnt.h, M1.c,
   M1.c1). The bar now ends at the mirror's last gate.

Follower: the upper pair row out of reach of an ntap
   With six columns in the upper pair row and M7 18.9 um tall, the row lay more than 20 um
   from every ntap (LU.a). M7 is drawn in 18 fingers of 9.45 um, which brings the top rail
   9.2 um down; the west tie was then placed so that its length is a whole number of contact
   pitches, because its PCell had centred its contacts 0.085 um from its ends (Cnt.b).

Op amp: the pull-up's drain tab
   XMPU6's drain tab was 0.3 um either side of its two rows of vias, with no enclosure left
   (M2.c); it is 0.35 um now.

FDA amplifier: Metal2 around two rows of vias
   The drain and compensation-plate buses were 0.6 um wide under two rows of Via1 at
   +/-0.205 um (M2.c, 96 markers); they are 0.7 um. The 0.5 um cm line took single cuts
   instead of two rows (M2.c1).

FDA amplifier: the ties beside M6
   The vertical ntap ties beside M6 stopped 1.16 um below the upper well strip as the DRC deck
   sees it (NBL.b, 4 markers). The ties now run up into the strip and the side wells overlap it.

FDA amplifier: the bent averaging resistors
   The rppd PCell stopped with an error in its pSD notch fill when the stripes of a bent
   resistor stood 0.4 um apart (the fill runs for spaces between 0.36 and 0.67 um); they stand
   0.7 um apart. The stripe length is chosen so that the length the model simulates, which
   counts each bend as 2/kappa times the width plus the space between the stripes, is the
   schematic's 770 um; LVS reads the centre line, 776.4 um, 0.83 % over and inside its 1 %.

Network: contacts at the tie ring's corners
   Grown to 100.6 um for the shield track, the network's ptap1 ring failed Cnt.b at its four
   corners, as the macro's ring once did; it takes the same 0.5 um gap between its bars.

Network: coupling between the two sides
   The first order of the tracks ran sumn beside outn and outp beside outn over about 65 um,
   3.7 and 6.6 fF of coupling that no row caught but that set the two sides apart. Each summing
   track now runs between its own two feeding nets, with a vss shield between the sides
   (0.7 and 1.8 fF).

CI time
-------

Before the leaf configurations went in, a fresh-clone run of ``.ci/run`` took 9 minutes
34 seconds and 55 CPU-minutes on 8 cores. By its run folders the function bench took 42 s a
run over 34 runs (30 of them mismatch samples), the thd bench 62 s over 12 runs, and the model
and select benches 80 to 90 s a corner. The function bench gave each channel 5 us although the
pad settles to 1 mV within 0.35 us at every corner, so its windows were cut to 2.5 us, with the
settled error still averaged over the last microsecond of each; the figures stayed the same
(1.34 mV at tt, 1.45 mV at ss_hot, schematic leaves). ``make signoff`` now runs the six
configurations side by side, since a leaf configuration spends most of its time in
single-threaded DRC while the port's benches keep the other cores busy.

With every leaf extracted and the four leaf configurations added, ``.ci/run`` took 13 minutes
48 seconds and 82 CPU-minutes on a fresh clone with an empty HOME. The longest benches, in run
folder seconds summed over their runs, are the function bench (1516 s), the thd bench
(1330 s), the decoder's break-before-make bench (1073 s over four corners), the port's
isolation bench (613 s) and the model bench (513 s). The extracted decoder made the select
bench about a quarter slower (114 s against 90 s at ff_cold, one run alone).

Running the stock OpenROAD flow under the parallel ``make signoff`` failed at once (no rule
for ``2_1_floorplan.sdc``), because the flow's own make joined the outer make's job server.
``flow/run.py`` now starts the flow without the outer make's flags, and ``make signoff`` starts
each ``signoff run`` without them too, so that the builds of the planted faults run in order.

The first CI run of the side-by-side ``make signoff`` then failed on the build of
``bias_diode_finger_width``: KLayout stopped with ``/tmp/via_stack_code_pre.py`` missing. The
kit's PCell library writes each preprocessed PCell module to that one name in the temporary
directory and removes it after loading, so two layouts drawn at once (the fault's copy and a
leaf configuration) removed each other's file. ``layout/draw.py`` now starts every PCell run
with a private ``TMPDIR`` of its own.

With the macro drawn, its configuration added and every port bench on the flat macro,
``.ci/run`` took 13 minutes 39 seconds of wall time and 85 CPU-minutes on a fresh clone with
an empty HOME. ``python3 scripts/run_time.py`` gives the bench seconds of each configuration
from its run folders: the port 4787 s over 107 runs (function 1318 s, thd 1314 s, isolation
698 s, model 642 s, select 403 s), the decoder 1262 s (ctrl_gap 1183 s), the macro 785 s for
four flat thd runs, the mux 469 s, the bias 224 s, the op amp 57 s and the pad stage 18 s.
These are wall seconds with about twelve processes on eight cores, so they overstate CPU time
by about half. The flat macro costs the port's benches little: its extraction holds 1035
capacitors, against 1072 in the five leaves extracted alone.

With runab_iq's configuration added, ``.ci/run`` took 21 minutes 39 seconds of wall time and
148 CPU-minutes on a fresh clone with an empty HOME, on 8 cores. By its run folders runab_iq's
benches took 6685 s over 71 runs there (iq_thd 3510 s over 12 runs, iq_offset 1015 s over 30
samples), and 2333 s in a run of the configuration alone (5 minutes 57 seconds, 44
CPU-minutes), so the eight configurations side by side stretch each run's wall seconds about
threefold. The pair's planted fault took 44 s alone and 84 s in CI: its one row,
iq_cm_error_mismatch, runs 30 operating points. No transient runs under mismatch for the pair
(design review Q11).

Before the pair's leaves were drawn, the longest benches were made shorter, each checked
against its old form on the same netlists (the extracted port and leaves of the commit before,
in a worktree outside CI) at the corner where its row is tightest. Both IPs settle within
about 1.2 us, and a record of four whole periods after 2 us gives the same harmonics as eight
after 3 us on the same run (to 0.001 dB on the port's records), so the thd benches now stop at
6 us, with a 2 ns step in place of 1 ns. In the function benches the windows were already
longer than the settling, but their cost lies in the edges, so the larger maximum step in the
settled stretches (20 ns for 5 ns) gave more than the shorter windows. CPU seconds are those
of the runs named, one process a run.

.. list-table::
   :header-rows: 1
   :widths: 24 30 26 20

   * - Bench and change
     - Figure, old and new
     - Corner
     - CPU seconds, old and new
   * - thd: 2 us, four periods, 2 ns step (was 3 us, eight periods, 1 ns)
     - -79.873 and -79.866 dBc (centre 1.0 V); -83.358 and -83.343 dBc (0.9 V)
     - ss_hot
     - 227 and 84, three runs
   * - iq_thd: the same
     - -84.092 and -84.112 dBc (centre 1.0 V); -89.038 and -89.075 dBc (0.8 V)
     - ss_hot, leaves on their schematics
     - 321 and 124, three runs
   * - mux_thd: the same
     - -81.372 and -81.371 dBc
     - ss_hot
     - 44 and 14, two runs
   * - function: 1.5 us windows, 20 ns maximum step (was 2.5 us and 5 ns), with the disables
       added
     - 0.955 and 0.960 mV (0.5 %); worst of the first nine mismatch samples 5.000 and 5.003 mV
     - ss_cold; tt samples
     - 537 and 367, nine samples
   * - iq_function: 20 ns maximum step (was 5 ns)
     - 1.4317 and 1.4317 mV
     - ss_hot
     - 270 and 226, four corners
   * - ctrl_gap: a change every 250 ns (was 500 ns)
     - 19.0 and 19.0 ns (the series gap alone 19.75 and 20.0 ns, on the 0.25 ns step)
     - ff_cold
     - 550 and 350, four corners
   * - isolation: one operating point a selection and one AC run for each off channel (was an
       operating point for each)
     - 96.882 and 96.882 dB
     - ss_hot
     - 131 and 92
   * - model: the transistors' 1 MHz tone timed as the thd bench
     - SFDR 73.207 and 73.207 dB (ss_hot), 74.952 and 74.952 dB (ff_cold); UGF error unchanged
     - ss_hot, ff_cold
     - 385 and 329, two corners

The isolation, offset and loop benches of the pair and the port's isolation bench now save
only the nodes that their figures read, as the transient benches did. The pair's thd split
(the tone after the muxes and the followers) moved to a datasheet bench,
``datasheet/runab_iq_datasheet.toml``, so the CI bench saves the two pads alone.

With the pair's leaves added, the first clean-clone ``.ci/run`` took 21 minutes 22 seconds and
140 CPU-minutes on 8 cores, over the 130 CPU-minutes aimed at, and failed twice (below: the
function deck's step and the CMFB fault). Single runs timed from its run folders showed where
the time went. In the logs read (the port's isolation runs and the pair's offset samples), every
operating point of the extracted blocks began with Newton from zero, which failed, then
dynamic and true gmin stepping, which failed too, and only then source stepping, which
converged: about 6 s of CPU for one operating point of the flat macro at ss_hot, of which 1 s
is reading the netlist. The isolation benches take 16 of them a run. The configurations of
the extracted blocks now start at source stepping (``noopiter gminsteps=0``), which takes
2.5 s there. The disabled benches, whose transient of 20 us ran at
the default 10 ns maximum step, now step up to 100 ns; the circuit is static but for the
pad's one ramp. They keep gmin stepping (``.option gminsteps=1`` in the deck), because in a
disabled circuit the floating nodes' state depends on the start: with source stepping the
pair's disabled current at ff_cold read 0.0246 uA against 0.0175 uA, both far under 1 uA. Each
change against the run before it, from ``signoff sim`` of the same benches on the same
extracted leaves:

.. list-table::
   :header-rows: 1
   :widths: 30 40 14 16

   * - Change
     - Figure, old and new
     - Corner
     - CPU seconds, old and new
   * - source stepping first, in the six configurations of the extracted blocks
     - isolation 96.8825 and 96.8825 dB; dc_gain 81.9519 and 81.9519 dB; phase margin
       63.7384 and 63.7375 deg; offset sigma 1.407585 and 1.407548 mV; the pair's loop rows
       equal to 0.002 dB and 0.002 deg, iq_offset_sigma 2.246777 and 2.246777 mV,
       iq_cm_offset_3sigma 4.461559 and 4.461559 mV, iq_isolation 119.853 and 119.853 dB;
       select_gap 19.253 and 19.408 ns (0.8 %), iq_select_gap 18.428 and 18.494 ns (0.4 %)
     - the rows' worst corners
     - one operating point of the flat macro at ss_hot 6.05 and 2.49
   * - disabled benches: steps of up to 100 ns, gmin stepping kept
     - port 0.0125032 and 0.0125032 uA, 27.790 and 27.654 nA (0.5 %); pair 0.0174674 and
       0.0174675 uA, 3.17712 and 3.17712 nA
     - ff_cold, 85 C
     - the pair at ff_cold 82 and 26, at tt 101 and 47 (before the change of start)
   * - function: steps of up to 15 ns (was 20 ns), after the failure below
     - 0.9603 and 0.9604 mV; disable_rise 17.536 and 17.551 mV
     - ss_cold; ss_hot
     - one mismatch sample 35 and 33 (the 20 ns run stopped at 7.16 of 9.3 us)
   * - function_mismatch: the 30 samples stop after the four channel windows (``at =
       {disables = [0]}``), since the disables are judged at the corners
     - every one of the 30 samples' error_mv equal, worst 5.6791 mV
     - tt samples
     - 1254 and 870, the bench's 34 runs
   * - the op amp's planted layout fault redraws the op amp alone (was ``make layout``, every
       leaf and the macro, since the patch is in ``draw.py``)
     - caught by LVS as before
     - none
     - 252 for the build alone, then 48 for the whole fault run
   * - layout: one klayout a leaf serves all its PCells (was one klayout a PCell, whose start
       and loading of the kit's library took about 2.4 of its 2.6 s)
     - every leaf's GDS and the macro's equal layer by layer, labels included
     - none
     - ``make -B layout`` 252 and 33

With all these changes ``.ci/run`` on a fresh clone took 20 minutes 21 seconds and 124
CPU-minutes on 8 cores (commit bd2e10a). Every figure of every configuration equals that of a
clean-clone run made before the last two changes of the table (131.7 CPU-minutes), compared
row by row and corner by corner from the run folders.

The first run's folders timed ctrl_gap at 96 s of CPU a corner; a 0.5 ns step took 68 s but
moved the gap from 19.00 to 18.82 ns (0.9 %), close to the 1 % allowed, and it was not taken.

Model spectrum plot after the shorter tone
   With the model's 1 MHz tone recorded over four periods instead of eight, ``datasheet/plots.py``
   still read harmonic k of that tone from bin 8k and stopped with an index past the end of the
   spectrum. It now takes each tone's number of periods from ``runab/model.py``, so the two cannot
   part again.

Function deck: a step too small in one mismatch sample
   With the maximum step at 20 ns, mismatch sample 10 of the port's function row stopped at
   7.16 us, about 160 ns after the re-enable while the pad slewed from 1.5 V toward 0.3 V,
   with "timestep too small". The node it named, the bench reference's gate, was only where
   the step was cut: in a copy of the run folder with every node saved (outside CI), out and
   the pad were the nodes moving most in the last 30 ns, slewing from 1.5 V toward 0.3 V. The
   row has no value from such a run, so CI failed. A 10 or 15 ns maximum step, or a 1 ns
   print step at 20 ns, ran the sample through; gear's order 2 alone did not. The deck takes
   15 ns, and all 30 samples and the four corners run.

The pair's planted CMFB fault, hidden by the extracted amplifier
   ``cmfb_inputs_exchanged.patch`` exchanged the CMFB amplifier's inputs in
   ``cells/runab_fda_amp.spice``. Once ``signoff/runab_iq.toml`` extracted the amplifier from
   its layout, the patched schematic no longer reached any deck, and the fault run found every
   sample inside its row. A designer's slip of this kind is made in the schematic and the
   drawing alike, so the patch now exchanges the sense pair's gate lines in
   ``layout/runab_fda_amp.py`` too, and the fault rebuilds the layouts (``build = "make
   layout"``), so the row iq_cm_error_mismatch sees it again: 1495 mV off vocm in every one
   of the 30 samples (``.ci/run``).

Planted faults
--------------

Each planted fault is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of
the project.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Result
   * - ``bias_diode_finger_width.patch``
     - the pbias diode given the width of one finger where the kit's device takes all three,
       in the schematic and the layout
     - caught by the row supply_current. On the schematic it gave 2.13 mA at tt. With the
       bias drawn, the shorter fingers no longer reach their wiring, pbias is pulled low and
       the extracted port draws 38.0 mA at tt (``signoff run signoff/runab.toml --only
       faults``), and 40.2 mA with the cascode-compensated core (``.ci/run``); LVS of the bias
       would refuse the same layout.
   * - ``layout_pair_cross.patch``
     - in the lower row of the input pair the gate lines are swapped, so two units of M1 and
       two of M2 trade gates (one of each in the cascode-compensated core, whose pair has two
       units a side). The routine that draws the pair is now ``two_stage`` in
       ``layout/draw.py``, which the follower shares, so the patch crosses the follower's lower
       row too
     - caught by LVS (``signoff run signoff/runab_opamp.toml``)
   * - ``compensation_cap_narrow.patch``
     - Cc drawn 8 um wide instead of its full width, in the schematic and the layout (36 um on
       the Miller core, 29 um on the cascode-compensated core)
     - caught by the row phase_margin. On the Miller core 21.3 deg at ff_cold and 24.5 to
       27.9 deg at the other corners; the fitted model moves with it, as described under
       Follower model. On the cascode-compensated core 30.5 deg at ff_cold and up to 37.6 deg
       at the other corners (``.ci/run``).
   * - ``logic_select_swapped.patch``
     - the decoder takes the select bits in the wrong order for channels 1 and 2
     - caught by the row logic_bench (28 failures, ``signoff run signoff/runab.toml``)
   * - ``layout_mux_shunt_open.patch``
     - the shunt's drain strip left out of the vias onto the mid bus, so every shunt drain
       floats
     - caught by LVS (``signoff run signoff/runab_mux.toml``)
   * - ``layout_drives_crossed.patch``
     - the Metal5 tracks of gn1 and sh1 exchanged at the mux's end of the channel between the
       decoder and the mux, so channel 1's series NMOS take the shunt drive and its shunt the
       series drive
     - caught by LVS (``signoff run signoff/runab_port.toml``)
   * - ``cmfb_inputs_exchanged.patch``
     - the CMFB amplifier's inputs exchanged in the FDA, in its schematic and its drawing
       alike, so the sensed common mode drives the reference side and vocm the sense side
     - caught by the row iq_cm_error_mismatch: 1495 mV off vocm in every one of the 30
       samples (``signoff run signoff/runab_iq.toml``)
   * - ``layout_network_rin_crossed.patch``
     - in the drawn network the second strip of Rin_p drops to the sumn track instead of sump,
       so the p side's input resistor ends on the other side's summing node
     - caught by LVS, "port sump lacks 1 rppd end" (``signoff run
       signoff/runab_fda_network.toml``)
   * - ``busy_input_repeated.patch``
     - the busy gate of channel 0 takes gp2 twice and drops gp3
     - missed. The select bench stays within every bound at tt, ss_cold, ss_hot and ff_cold
       (peak source current 148, 170, 122 and 180 uA, 149 uA at tt without the patch),
       because the delay cells alone keep break-before-make on every change it makes. The
       patch is kept as a listed miss and has no fault entry. It was not rerun once the
       decoder was drawn: it changes only the schematic, which the port's benches no longer
       simulate.
