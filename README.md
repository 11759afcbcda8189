# RUNAB

RUNAB is the analog observation port of a 2.4 GHz transceiver on IHP SG13G2, in two IPs. `runab` routes one of four baseband nodes to one analog pad; `runab_iq` routes either differential baseband pair, I or Q, whole to two pads with their common mode set to a board reference. Both drive pads loaded with 7.5 pF || 100 kOhm to 1.5 V, from inputs of 0.3 to 1.5 V behind 2 kOhm, on 3.0 to 3.6 V and -40 to 85 C, and both are built of sg13_hv MOS, cap_cmim capacitors and rppd resistors.

## runab

runab routes one of four baseband nodes (I, Q, detector and bias monitor) through a 4:1 T-switch mux to a two-stage Miller op amp wired as a unity-gain follower, its Miller capacitor returned through a cascode of the first stage's mirror, which drives an analog pad and its 7.5 pF || 100 kOhm off-chip load through an rppd series resistor with gate-off clamps. A mirror fed from a 10 uA bench reference biases the op amp, and a decoder of hv CMOS gates turns the select and enable pins into break-before-make switch drives and the buffer's power-down. Every device is sg13_hv MOS, Cc is a cap_cmim, the series and bias resistors are rppd and the resistor on the output source's gates is rhigh. The port is drawn as one macro of 215.5 x 238.5 um with its LEF: the five leaves, each drawn and signed off on its own, are placed and wired by `layout/runab.py` inside a vdd and vss ring, and every port row is simulated on the whole macro extracted flat, the wiring between the leaves included.

```
 in0..in3 (2 kOhm sources)
     |
 runab_mux    4 x [TG_a - mid - TG_b], mid shunted to vss when off
     | mux_out                                 runab_pad
     +--> inp  runab_opamp  out --+--> Rs (rppd) --> pad --> 7.5 pF || 100 kOhm to 1.5 V
          inn <-------------------+      gate-off nmos and pmos clamps on pad
          ^ pbias, pd
 sel1 sel0 en --> runab_ctrl --> gn[3:0], gp[3:0], sh[3:0], pd, pdb
 iref --> runab_bias --> pbias        (iref released when disabled)
```

The blocks above are the leaves of one drawn macro, `runab`, which the port benches simulate extracted flat.

### Results of runab

Every figure below is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C), from one run of `make check` in `.ci/run` on a fresh clone. The port rows come from `signoff run signoff/runab.toml`, which simulates the whole port drawn as one macro and extracted flat, the wiring between the leaves included (source: extracted macro). The open-loop rows (gain, phase margin, offset) break the loop, so their benches simulate the op amp, bias and pad stage extracted from their own layouts, loaded with the macro's wiring as its flat extraction gives it (source: extracted leaves). The leaf rows come from the configuration of each leaf, which simulates that leaf extracted, with the blocks around it on their schematics (source: extracted). The disabled rows run every corner at 85 C.

| row | limit | figure | corner | run | source |
|---|---|---|---|---|---|
| THD, 1 Vpp at 1 MHz centred at 0.9 V, through mux and buffer | at most -60 dBc | -83.3 dBc | ss_hot | signoff/runab.toml | extracted macro |
| THD of the macro, same tone (row of the macro's own configuration) | at most -60 dBc | -83.3 dBc | ss_hot | signoff/runab_port.toml | extracted macro |
| THD, tone centred at 0.8 V and at 1.0 V (project row) | at most -60 dBc | -79.9 dBc | ss_hot, 1.0 V | signoff/runab.toml | extracted macro |
| open-loop DC gain, input at 0.9 V | at least 66 dB | 82.0 dB | ss_hot | signoff/runab.toml | extracted leaves |
| open-loop DC gain, input at 0.3 V and at 1.5 V (project row) | at least 66 dB | 74.6 dB | ss_hot, 0.3 V | signoff/runab.toml | extracted leaves |
| follower phase margin on the pad load | at least 55 deg | 63.7 deg | ff_cold | signoff/runab.toml | extracted leaves |
| input offset sigma, 30 samples | at most 3 mV | 1.41 mV | tt | signoff/runab.toml | extracted leaves |
| off-channel isolation at 10 MHz | at least 60 dB | 96.9 dB | ss_hot | signoff/runab.toml | extracted macro |
| supply current, enabled, reference included | at most 1.2 mA | 0.936 mA | tt | signoff/runab.toml | extracted macro |
| supply current, disabled | at most 1 uA | 0.0125 uA | ff, 3.6 V, 85 C | signoff/runab.toml | extracted macro |
| pad leakage, disabled | at most 100 nA | 27.7 nA | ff, 3.6 V, 85 C | signoff/runab.toml | extracted macro |
| function, settled pad error, typical corner | at most 10 mV | 0.74 mV | tt | signoff/runab.toml | extracted macro |
| function, settled pad error, every corner | at most 10 mV | 0.96 mV | ss_cold | signoff/runab.toml | extracted macro |
| function, every one of 30 mismatch samples (project row) | at most 10 mV | 5.68 mV | tt, sample 2 | signoff/runab.toml | extracted macro |
| THD, stretch | at most -70 dBc | -83.3 dBc | ss_hot | signoff/runab.toml | extracted macro |
| model unity-gain frequency against the transistors | at most 15 % | 3.08 % | ss_hot | signoff/runab.toml | model against extracted leaves |
| model SFDR, 1 Vpp at 5 MHz, stretch | at least 66 dB | 73.2 dB | ss_hot | signoff/runab.toml | model |
| decoder RTL, self-checking bench | 0 failures | 0 of 128 checks | Icarus | signoff/runab.toml | RTL |
| decoder RTL, unknown outputs while disabled | 0 | 0 | | signoff/runab.toml | RTL |
| decoder flow, worst setup slack, slow and fast with 5 % derate | at least 0 ns | 3.03 ns | slow | signoff/runab.toml | routed block |
| decoder flow, worst hold slack | at least 0 ns | 6.14 ns | fast | signoff/runab.toml | routed block |
| decoder flow, routing and antenna violations | 0 | 0 | | signoff/runab.toml | routed block |
| disable, pad's highest level past the higher of its level before and 1.5 V (project row) | at most 100 mV | 17.6 mV | ss_hot | signoff/runab.toml | extracted macro |
| select change, break-before-make gap (project row) | at least 0 ns | 19.4 ns | ff_cold | signoff/runab.toml | extracted macro |
| select change, peak source current (project goal) | at most 300 uA | 133 uA | ff_cold | signoff/runab.toml | extracted macro |
| select change, lowest mux_out (project goal) | at least 0.08 V | 0.151 V | ff_cold | signoff/runab.toml | extracted macro |
| select change, outgoing source current (project goal) | at most 150 uA | 65.3 uA | ff_cold | signoff/runab.toml | extracted macro |
| select change, uninvolved source current (project goal) | at most 10 uA | 1.24 uA | ff_cold | signoff/runab.toml | extracted macro |
| op amp alone, follower phase margin | at least 55 deg | 63.5 deg | ff_cold | signoff/runab_opamp.toml | extracted |
| mux alone, off-channel isolation at 10 MHz | at least 60 dB | 119.3 dB | ss_hot | signoff/runab_mux.toml | extracted |
| mux alone, THD share, 1 Vpp at 1 MHz into the follower (project row) | at most -76 dBc | -81.4 dBc | ss_hot | signoff/runab_mux.toml | extracted |
| decoder alone, disabled current, select pins at mid-supply | at most 1 uA | 0.0019 uA | ff, 3.6 V, 85 C | signoff/runab_ctrl.toml | extracted |
| decoder on the drawn mux, break-before-make gap (project row) | at least 0 ns | 19.0 ns | ff_cold | signoff/runab_ctrl.toml | extracted |
| bias alone, disabled current | at most 1 uA | 0.096 nA | ff, 3.6 V, 85 C | signoff/runab_bias.toml | extracted |
| bias alone, mirror current into the pbias diode (project row) | 18 to 22 uA | 21.4 uA | ff_cold | signoff/runab_bias.toml | extracted |
| pad stage alone, pad leakage | at most 100 nA | 0.18 nA | ff, 3.6 V, 85 C | signoff/runab_pad.toml | extracted |
| pad stage alone, capacitance at 1 MHz (project row) | at most 80 fF | 24.9 fF | ss_hot | signoff/runab_pad.toml | extracted |

Each of the seven configurations of runab and its leaves in `signoff/` ends in SIGNOFF PASS: every row of runab is met at every corner, the stretch rows included. The macro and every leaf are DRC clean and LVS matched, the macro's LEF agrees with its layout, and each planted fault is caught. The faults are a bias diode of the wrong width and a compensation capacitor drawn too narrow (both in schematic and layout, caught by the supply current and the phase margin), swapped select bits in the decoder RTL (logic bench), the pair's gate lines crossed in the op amp layout, a shunt drain left off its mid node in the mux layout, and the switch drives gn1 and sh1 exchanged between the decoder and the mux in the macro (all three by LVS). The model's 5 MHz SFDR now holds at ff_cold too (74.95 dB), because the model carries a share of HD2 that stays flat in frequency, which the extracted core shows there.

The datasheet (`doc/datasheet.rst`) gives every row at each corner, the error budget (offset from 30 and 300 samples beside the hand estimate, the distortion of the mux and of the buffer, noise from `.noise`), the compensation and the phase margin over 0.1 to 100 pF of load, the pad's excursions on enable and on a channel change, the model, the decoder and the macro's layout with its pins and wiring. The design notes (`doc/design_notes.rst`) hold every design failure with its cause and fix, the three attempts at the 5 MHz SFDR, and the runs made once outside CI: the crossings of the ranges (`make crossings`), the offset at ss_hot and ff_cold, and the 5 MHz runs of the model and of the buffer. The offset runs at ss_hot and ff_cold and the first 5 MHz runs were taken on the earlier Miller core, the crossings, the load sweep and the 300-sample offset on the leaves extracted one by one before the macro was drawn, as their sections say.

![RUNAB macro layout](doc/figures/runab_layout.png)

The leaves' pictures are in `doc/figures/`, and the datasheet's Layout section gives the size and wiring capacitance of the macro and of each leaf.

## runab_iq

runab_iq observes either differential baseband pair, I (ip, in) or Q (qp, qn), on two pads, padp and padn, with their common mode set to a board reference, vocm (1.5 V within 0.1 V), so that a differential probe or ADC sees the baseband as it is. Two runab_mux pick the pair, one a side (channel 0 I, channel 1 Q, channels 2 and 3 tied to vss and held open). Two input followers, the runab_opamp topology resized for their load, keep the observed nodes unloaded and drive a fully differential amplifier (FDA) with Rin = Rf = 20 kOhm of rppd and 1 pF across each resistor, so that padp - padn follows the selected difference with a gain of one. A common-mode feedback loop senses the outputs through 200 kOhm averaging resistors, whose series switches open while disabled, into an amplifier whose inputs sit at vocm, and sets the pads' common mode to vocm. One runab_ctrl with sel1 tied to vss drives both muxes, one runab_bias biases the followers and the FDA, and two runab_pad stages drive the pads; these four leaves are runab's, unchanged. The new blocks are `cells/runab_iq_follower.spice`, `cells/runab_fda_amp.spice` (the FDA's amplifier with its CMFB) and `cells/runab_fda_network.spice` (its resistor network), joined with the four reused leaves in `cells/runab_iq.spice`. Each new block is drawn as a leaf of its own by a script under `layout/` and signed off alone on its row of the pair's loop bench. The pair is not yet drawn as one macro: its top cell joins the seven leaves, each extracted from its own layout, with estimated wire loads between them on the scale of the port's flat extraction, so every figure below has that source (extracted leaves, estimated wiring).

```
 ip, qp --> runab_mux (p) -- mux_p --> runab_iq_follower -- follower_p --+  runab_fda_network
                                                                          runab_fda_amp -- outp --> runab_pad --> padp
 in, qn --> runab_mux (n) -- mux_n --> runab_iq_follower -- follower_n --+  Rin = Rf     outn --> runab_pad --> padn
                                                                            CMFB to vocm      (each pad: 7.5 pF || 100 kOhm to 1.5 V)
 sel en --> runab_ctrl (sel1 = vss) --> both muxes' drives, pd, pdb
 iref --> runab_bias --> pbias (followers and FDA)
```

### Results of runab_iq

Every figure is the worst over the four corners of runab, from one run of `make check` in `.ci/run` on a fresh clone. The pair's rows come from `signoff run signoff/runab_iq.toml`, which simulates every one of the seven leaves extracted from its own layout, joined by the top cell's estimated wire loads (source: extracted leaves, estimated wiring). The leaf rows come from the configuration of each new leaf, which simulates that leaf extracted on its locked row of the pair's loop bench, with the other blocks on their schematics (source: extracted). The disabled rows run every corner at 85 C.

| row | limit | figure | corner | run | source |
|---|---|---|---|---|---|
| THD, 1 Vpp a side (2 Vpp differential) at 1 MHz, inputs centred at 0.9 V, padp - padn | at most -60 dBc | -86.1 dBc | ss_hot | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| THD, inputs centred at 0.8 V and at 1.0 V (project row) | at most -60 dBc | -84.0 dBc | ss_hot, 1.0 V | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| FDA open-loop DC gain, with its network and the pads | at least 66 dB | 84.6 dB | ss_hot | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| follower open-loop DC gain into its resistor string, worst of the two | at least 66 dB | 80.0 dB | ff_cold | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| follower DC gain, inputs at 0.3 V and at 1.5 V, vocm 1.6 V (project row) | at least 66 dB | 76.3 dB | ss_hot, 0.3 V | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| follower phase margin | at least 55 deg | 71.6 deg | ff_cold | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| FDA differential loop phase margin | at least 55 deg | 92.7 deg | ff_cold | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| common-mode loop phase margin | at least 55 deg | 63.4 deg | ff_cold | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| differential offset sigma, 30 samples | at most 3 mV | 2.25 mV | tt | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| pads' common mode against vocm, every one of 30 samples (project row) | at most 10 mV | 3.74 mV | tt, sample 4 | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| pads' common mode against vocm, mean plus three sigma, 30 samples (project row) | at most 5 mV | 4.46 mV | tt | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| pads' common mode against vocm, mean minus three sigma, 30 samples (project row) | at least -5 mV | -4.56 mV | tt | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| isolation of the unselected pair at 10 MHz | at least 60 dB | 119.9 dB | ff_cold | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| supply current, enabled, reference included | at most 2.4 mA | 1.565 mA | tt | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| supply current, disabled | at most 1 uA | 0.0175 uA | ff, 3.6 V, 85 C | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| pad leakage, disabled, each pad held at 0 V and at the supply | at most 100 nA | 3.18 nA | ff, 3.6 V, 85 C | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| function, settled differential and common-mode error, typical corner | at most 10 mV | 1.31 mV | tt | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| function, every corner | at most 10 mV | 1.43 mV | ss_hot | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| THD, stretch | at most -70 dBc | -86.1 dBc | ss_hot | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| disable, pads' highest level past the higher of their level before and 1.5 V (project row) | at most 100 mV | 4.1 mV | ff_cold | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| select change, break-before-make gap on both muxes (project row) | at least 0 ns | 18.5 ns | ff_cold | signoff/runab_iq.toml | extracted leaves, estimated wiring |
| follower alone, its phase margin | at least 55 deg | 71.7 deg | ff_cold | signoff/runab_iq_follower.toml | extracted |
| FDA amplifier alone, common-mode loop phase margin | at least 55 deg | 63.4 deg | ff_cold | signoff/runab_fda_amp.toml | extracted |
| FDA network alone, differential loop phase margin | at least 55 deg | 92.1 deg | ff_cold | signoff/runab_fda_network.toml | extracted |

Each of the four configurations of runab_iq and its new leaves ends in SIGNOFF PASS: every row is met at every corner, the stretch row included. The three new leaves are DRC clean and LVS matched. The pair's planted faults are caught: the CMFB amplifier's inputs exchanged, in its schematic and its drawing alike, by the common-mode row under mismatch (1495 mV off vocm in every one of the 30 samples), and one strip of the network's Rin_p drawn onto the other side's summing node, by LVS. `signoff/pending` holds two items: the pair's macro, which is not drawn yet, and runab's bypass switch, whose locked row waits for the bypass mode. The function bench enables the pair on I at +1.2 V between the inputs, selects Q at -1.2 V and disables it, with vocm at 1.4 V and again at 1.6 V; both pads settle at vocm plus or minus half the difference within 1 mV in 0.87 to 1.07 us after enable (ff_cold to ss_hot), of which pbias's charge takes about 0.16 us and the common-mode loop's start the rest (datasheet, Enable and select of the pair). On disable the pads no longer rise, but dip by 143 to 168 mV for a few tens of nanoseconds, which no row bounds.

![runab_iq enable and select at tt](doc/figures/runab_iq_function.png)

![runab_iq loop gains at every corner](doc/figures/runab_iq_loop_gain.png)

Both plots were drawn by `datasheet/plots.py` from the run folders of `signoff run signoff/runab_iq.toml` in `.ci/run` (extracted leaves, estimated wiring). The datasheet's runab_iq section gives every row at each corner, the sizes, the loops' crossovers, the layout of each new leaf with its size and the pair's error budget with the drawn network: the offset of the three amplifiers with the FDA's noise gain of 2, the gain error, the distortion at the muxes', the followers' and the pads' outputs, and the common-mode error.

## Set-up

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the gm/ID tables, prints the sizing of the op amp and of the pair's follower and FDA, compiles the follower model, draws the port's five leaves, the pair's three new leaves and the port's macro into `build/gds/` (with the macro's LEF in `build/lef/`) and runs every testbench of the port at the typical corner on the flat macro, then every testbench of runab_iq at the typical corner, ending with the results tables of both. It leaves out the whole-port mismatch row, which `make check` runs, and keeps the 30 samples of both offset rows. On a fresh clone with an empty HOME, on 8 cores, `make` took 7 minutes 26 seconds of wall time and 29 CPU-minutes (commit aef34cf, before the pair's leaves were drawn; not timed since), 4 minutes 23 seconds and 14 CPU-minutes before runab_iq was added. `make layout` draws the leaves and the macro alone, `make pictures` redraws their pictures in `doc/figures/`, and `make wiring` prints the wiring capacitance of the nets between the leaves from the macro's flat extraction, with the loads that the benches which instantiate a leaf alone take from it.

`make check` is the test command: it builds the tables, the model and the layouts, runs the measurement tests and `signoff run` on every configuration in `signoff/`, side by side. In `.ci/run` on a fresh clone with an empty HOME, on the commit that judged every row of runab_iq with its leaves extracted (bd2e10a), it took 20 minutes 21 seconds of wall time and 124 CPU-minutes (user and system) on 8 cores, against the 30 minutes that CI allows and the 130 CPU-minutes aimed at; the commits after it change documents, and the layout scripts' shared helpers and their PCell calls (one klayout a leaf), with every GDS equal layer by layer to that run's. Before the pair's leaves were drawn (commit e8c9383) the same run took 21 minutes 39 seconds and 148 CPU-minutes, and before runab_iq was added 13 minutes 39 seconds and 85 CPU-minutes. These figures are those of one machine; the same run can take longer on another machine with the same number of cores. `python3 scripts/run_time.py` sums the seconds between the first and last file of each run folder under `build/signoff/`, by configuration and bench. In that run the port's configuration took 5954 s over 107 runs (function 1869 s over 34 runs, thd 1260 s, model 1114 s, select 613 s, isolation 505 s), runab_iq's 6152 s over 71 runs (iq_thd 2537 s over 12 runs, iq_loop 1228 s, iq_function 753 s, iq_offset 630 s over 30 samples), the decoder's 1714 s, the macro's 683 s for its four flat thd runs, the pair's three new leaves 365 to 544 s each for their loop bench at four corners, and the port's other leaves 29 to 742 s. Those seconds are wall time with eleven configurations sharing the cores, so their sum (4.8 hours) overstates the CPU time more than twice. The design notes (CI time) give what each bench was shortened by and that its figures held. On commit 2b827e2, whose change from bd2e10a is in documents, the pending list and the layout scripts' helpers and PCell calls (every GDS equal) alone, the same clean-clone run took 33 minutes 16 seconds of wall time and 254 CPU-minutes, over the 30 minutes aimed at: it made the same 107 and 71 runs of the two IPs with every row's figure equal, and each bench took about 2.1 times its seconds of the bd2e10a run, so the machine, not the benches, ran slower.

`make crossings` runs each block's shortest bench at the four crossing corners of `crossings/runab_crossings.toml`, once, outside CI. `make load-sweep` runs the loop bench over 0.1 to 100 pF of pad load and the function bench over 1 to 100 pF at every corner, and `make offset-300` the offset bench with 300 mismatch samples at tt; the datasheet records both. `make datasheet` runs the datasheet's own benches (noise, the mux and the buffer alone, the buffer at 5 MHz) through `datasheet/runab_datasheet.toml` and redraws its plots. `make logic` and `make flow` run the decoder RTL's testbench and its OpenROAD flow alone.

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, KLayout (for the kit's PCells), OpenVAF (for the model), Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 and `signoff`, the sign-off command of the design flow, which runs Magic, Netgen and KLayout for DRC, LVS and extraction. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the tops `runab` and `runab_iq` |
| `benches/` | ngspice testbenches, named as the figures of the specification; those of runab_iq in `benches/iq/` |
| `runab/` | measurement code: THD and SFDR from a transient record, loop gain and margins from two AC runs (the pair's four loops too); the model bench and its fit |
| `scripts/` | gm/ID tables from kit sweeps, the sizing of the op amp and of the pair's follower and FDA, the wiring capacitance between the leaves, and the bench times of a sign-off run |
| `layout/` | one gdstk script a leaf, drawing it from the kit's PCells with the shared helpers of `draw.py`, the macro's script `runab.py`, which places and wires the leaves and writes the LEF, and the picture script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration with the four crossing corners, run once outside CI |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `model/` | Verilog-A model of the follower, fitted per corner by `runab/model.py`; the parameter sets are in the datasheet's Model section |
| `rtl/` | SystemVerilog of the decoder's function, the reference of the hv gate netlist |
| `flow/` | OpenROAD flow configuration, constraints and script of the decoder RTL |
| `datasheet/` | configuration of the datasheet's own runs, and the plot script |
| `doc/` | datasheet, design review table, design notes and the plots |
