# RUNAB

RUNAB is the analog observation port of a 2.4 GHz transceiver on IHP SG13G2. It routes one of four baseband nodes (I, Q, detector and bias monitor) through a 4:1 T-switch mux to a two-stage Miller op amp wired as a unity-gain follower, its Miller capacitor returned through a cascode of the first stage's mirror, which drives an analog pad and its 7.5 pF || 100 kOhm off-chip load through an rppd series resistor with gate-off clamps. A mirror fed from a 10 uA bench reference biases the op amp, and a decoder of hv CMOS gates turns the select and enable pins into break-before-make switch drives and the buffer's power-down. Every device is sg13_hv MOS, Cc is a cap_cmim, the series and bias resistors are rppd and the resistor on the output source's gates is rhigh. Each of the five leaves is drawn, passes DRC and LVS on its own, and is simulated as extracted from its layout; the leaves are not yet placed as one macro, so the wire loads between them are estimates.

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

## Results

Every figure below is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C), from one run of `make check` in `.ci/run` on a fresh clone. The port rows come from `signoff run signoff/runab.toml`, which simulates all five leaves extracted from their layouts, with estimated wire loads between the leaves (source: extracted leaves). The leaf rows come from the configuration of each leaf, which simulates that leaf extracted, with the blocks around it on their schematics (source: extracted). The disabled rows run every corner at 85 C.

| row | limit | figure | corner | run | source |
|---|---|---|---|---|---|
| THD, 1 Vpp at 1 MHz centred at 0.9 V, through mux and buffer | at most -60 dBc | -82.3 dBc | ss_hot | signoff/runab.toml | extracted leaves |
| THD, tone centred at 0.8 V and at 1.0 V (project row) | at most -60 dBc | -78.8 dBc | ss_hot, 1.0 V | signoff/runab.toml | extracted leaves |
| open-loop DC gain, input at 0.9 V | at least 66 dB | 82.0 dB | ss_hot | signoff/runab.toml | extracted leaves |
| open-loop DC gain, input at 0.3 V and at 1.5 V (project row) | at least 66 dB | 74.6 dB | ss_hot, 0.3 V | signoff/runab.toml | extracted leaves |
| follower phase margin on the pad load | at least 55 deg | 63.7 deg | ff_cold | signoff/runab.toml | extracted leaves |
| input offset sigma, 30 samples | at most 3 mV | 1.47 mV | tt | signoff/runab.toml | extracted leaves |
| off-channel isolation at 10 MHz | at least 60 dB | 96.9 dB | ss_hot | signoff/runab.toml | extracted leaves |
| supply current, enabled, reference included | at most 1.2 mA | 0.936 mA | tt | signoff/runab.toml | extracted leaves |
| supply current, disabled | at most 1 uA | 0.012 uA | ff, 3.6 V, 85 C | signoff/runab.toml | extracted leaves |
| pad leakage, disabled | at most 100 nA | 27.2 nA | ff, 3.6 V, 85 C | signoff/runab.toml | extracted leaves |
| function, settled pad error, typical corner | at most 10 mV | 0.73 mV | tt | signoff/runab.toml | extracted leaves |
| function, settled pad error, every corner | at most 10 mV | 0.96 mV | ss_cold | signoff/runab.toml | extracted leaves |
| function, every one of 30 mismatch samples (project row) | at most 10 mV | 5.29 mV | tt, sample 23 | signoff/runab.toml | extracted leaves |
| THD, stretch | at most -70 dBc | -82.3 dBc | ss_hot | signoff/runab.toml | extracted leaves |
| model unity-gain frequency against the transistors | at most 15 % | 3.08 % | ss_hot | signoff/runab.toml | model against extracted leaves |
| model SFDR, 1 Vpp at 5 MHz, stretch | at least 66 dB | 73.2 dB; not measured at ff_cold | ss_hot | signoff/runab.toml | model |
| decoder RTL, self-checking bench | 0 failures | 0 of 128 checks | Icarus | signoff/runab.toml | RTL |
| decoder RTL, unknown outputs while disabled | 0 | 0 | Icarus | signoff/runab.toml | RTL |
| decoder flow, worst setup slack, slow and fast with 5 % derate | at least 0 ns | 3.03 ns | slow | signoff/runab.toml | routed block |
| decoder flow, worst hold slack | at least 0 ns | 6.14 ns | fast | signoff/runab.toml | routed block |
| decoder flow, routing and antenna violations | 0 | 0 | | signoff/runab.toml | routed block |
| select change, peak source current (project goal) | at most 300 uA | 146 uA | ff_cold | signoff/runab.toml | extracted leaves |
| select change, lowest mux_out (project goal) | at least 0.08 V | 0.158 V | ff_cold | signoff/runab.toml | extracted leaves |
| select change, outgoing source current (project goal) | at most 150 uA | 65.6 uA | ff_cold | signoff/runab.toml | extracted leaves |
| select change, uninvolved source current (project goal) | at most 10 uA | 1.24 uA | ff_cold | signoff/runab.toml | extracted leaves |
| op amp alone, follower phase margin | at least 55 deg | 63.5 deg | ff_cold | signoff/runab_opamp.toml | extracted |
| mux alone, off-channel isolation at 10 MHz | at least 60 dB | 119.3 dB | ss_hot | signoff/runab_mux.toml | extracted |
| mux alone, THD share, 1 Vpp at 1 MHz into the follower (project row) | at most -76 dBc | -76.7 dBc | ss_hot | signoff/runab_mux.toml | extracted |
| decoder alone, disabled current, select pins at mid-supply | at most 1 uA | 0.0019 uA | ff, 3.6 V, 85 C | signoff/runab_ctrl.toml | extracted |
| decoder on the drawn mux, break-before-make gap (project row) | at least 0 ns | 19.0 ns | ff_cold | signoff/runab_ctrl.toml | extracted |
| bias alone, disabled current | at most 1 uA | 9 pA | ff, 3.6 V, 85 C | signoff/runab_bias.toml | extracted |
| bias alone, mirror current into the pbias diode (project row) | 18 to 22 uA | 21.4 uA | ff_cold | signoff/runab_bias.toml | extracted |
| pad stage alone, pad leakage | at most 100 nA | 0.18 nA | ff, 3.6 V, 85 C | signoff/runab_pad.toml | extracted |
| pad stage alone, capacitance at 1 MHz (project row) | at most 80 fF | 24.9 fF | ss_hot | signoff/runab_pad.toml | extracted |

Each of the six configurations in `signoff/` ends in SIGNOFF PASS: every leaf is DRC clean and LVS matched, and each planted fault is caught. The faults are a bias diode of the wrong width and a compensation capacitor drawn too narrow (both in schematic and layout, caught by the supply current and the phase margin), swapped select bits in the decoder RTL (logic bench), the pair's gate lines crossed in the op amp layout and a shunt drain left off its mid node in the mux layout (both by LVS). The one figure not met at every corner is the stretch row of the model's 5 MHz SFDR. The cascode-compensated core meets it with 73.2 dB or more at tt, ss_cold and ss_hot, but at ff_cold the model's harmonic fit cannot follow the extracted core's HD2 within its 0.5 dB bound, so the model gives no SFDR there, and `signoff/pending` lists the row with that reason. The transistor op amp gives HD2 of -74.9 dBc at 5 MHz at ff_cold.

The datasheet (`doc/datasheet.rst`) gives every row at each corner, the error budget (offset from 30 and 300 samples beside the hand estimate, the distortion of the mux and of the buffer, noise from `.noise`), the compensation and the phase margin over 0.1 to 100 pF of load, the pad's excursions on enable and on a channel change, the model and the decoder. The design notes (`doc/design_notes.rst`) hold every design failure with its cause and fix, the three attempts at the 5 MHz SFDR, and the runs made once outside CI: the crossings of the ranges (`make crossings`), the offset at ss_hot and ff_cold, and the 5 MHz runs of the model and of the buffer. The offset runs at ss_hot and ff_cold and the first 5 MHz runs were taken on the earlier Miller core, as their sections say.

![op amp core layout](doc/figures/runab_opamp_layout.png)

The other leaves' pictures are in `doc/figures/`, and the datasheet's Layout section gives each leaf's size and wiring capacitance.

## Set-up

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the gm/ID tables, prints the sizing of the op amp, compiles the follower model, draws the five leaves into `build/gds/` and runs every testbench of the port at the typical corner with every leaf extracted, ending with its results table. It leaves out the whole-port mismatch row, which `make check` runs, and keeps the offset row's 30 samples. On a fresh clone with an empty HOME, on 8 cores, `make` took 4 minutes 9 seconds of wall time and 12 CPU-minutes. `make layout` draws the leaves alone, and `make pictures` redraws their pictures in `doc/figures/`.

`make check` is the test command: it builds the tables, the model and the layouts, runs the measurement tests and `signoff run` on every configuration in `signoff/`, side by side. In `.ci/run` on a fresh clone with an empty HOME it took 12 minutes 41 seconds of wall time and 74 CPU-minutes on 8 cores, and 14 minutes 27 seconds and 83 CPU-minutes in a second run on a later commit that changed only documents, plots and the code writing the model bench's summary file, against the 30 minutes that CI allows. The longest benches, by the seconds between the first and last file of their run folders summed over their runs, are the port's function bench (34 runs, 30 of them mismatch samples, 1344 s), the port's thd bench (12 runs, 1151 s), the decoder's break-before-make bench (4 runs, 930 s), the port's isolation bench (530 s) and the model bench (488 s). Those seconds are wall time with the configurations sharing the cores, so they overstate CPU time.

`make crossings` runs each block's shortest bench at the four crossing corners of `crossings/runab_crossings.toml`, once, outside CI. `make load-sweep` runs the loop bench over 0.1 to 100 pF of pad load and the function bench over 1 to 100 pF at every corner, and `make offset-300` the offset bench with 300 mismatch samples at tt; the datasheet records both. `make datasheet` runs the datasheet's own benches (noise, the mux and the buffer alone, the buffer at 5 MHz) through `datasheet/runab_datasheet.toml` and redraws its plots. `make logic` and `make flow` run the decoder RTL's testbench and its OpenROAD flow alone.

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, KLayout (for the kit's PCells), OpenVAF (for the model), Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 and `signoff`, the sign-off command of the design flow, which runs Magic, Netgen and KLayout for DRC, LVS and extraction. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `runab` |
| `benches/` | ngspice testbenches, named as the figures of the specification |
| `runab/` | measurement code: THD and SFDR from a transient record, loop gain and margins from two AC runs; the model bench and its fit |
| `scripts/` | gm/ID tables from kit sweeps, and the op amp sizing |
| `layout/` | one gdstk script a leaf, drawing it from the kit's PCells with the shared helpers of `draw.py`, and the picture script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration with the four crossing corners, run once outside CI |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `model/` | Verilog-A model of the follower, fitted by `runab/model.py` |
| `rtl/` | SystemVerilog of the decoder's function, the reference of the hv gate netlist |
| `flow/` | OpenROAD flow configuration, constraints and script of the decoder RTL |
| `datasheet/` | configuration of the datasheet's own runs, and the plot script |
| `doc/` | datasheet, design review table, design notes and the plots |
