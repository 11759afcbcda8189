# RUNAB

RUNAB is the analog observation port of a 2.4 GHz transceiver on IHP SG13G2. It routes one of four baseband nodes (I, Q, detector and bias monitor) through a 4:1 T-switch mux to a two-stage Miller op amp wired as a unity-gain follower, which drives an analog pad and its 7.5 pF || 100 kOhm off-chip load through an rppd series resistor with gate-off clamps. A mirror fed from a 10 uA bench reference biases the op amp, and a decoder of hv CMOS gates turns the select and enable pins into break-before-make switch drives and the buffer's power-down. Every device is sg13_hv MOS, Cc is a cap_cmim and the resistors are rppd.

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

Worst figure over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C), each on the schematic (kit models with estimated wire loads, no layout yet). Every figure comes from one run of `signoff run signoff/runab.toml` as `make check` calls it. The disabled rows run every corner at 85 C.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| THD, 1 Vpp at 1 MHz through mux and buffer | at most -60 dBc | -67.6 dBc | ss_hot | schematic |
| open-loop DC gain | at least 66 dB | 78.8 dB | ss_hot | schematic |
| follower phase margin on the pad load | at least 55 deg | 64.2 deg | ff_cold | schematic |
| input offset sigma, 30 samples | at most 3 mV | 1.77 mV | tt | schematic |
| off-channel isolation at 10 MHz | at least 60 dB | 94.8 dB | ss_hot | schematic |
| supply current, enabled, reference included | at most 1.2 mA | 0.749 mA | tt | schematic |
| supply current, disabled | at most 1 uA | 0.015 uA | ff, 3.6 V, 85 C | schematic |
| pad leakage, disabled | at most 100 nA | 10.3 nA | ff, 3.6 V, 85 C | schematic |
| function, settled pad error, typical corner | at most 10 mV | 1.72 mV | tt | schematic |
| function, settled pad error, every corner | at most 10 mV | 3.53 mV | ss_hot | schematic |
| THD, stretch | at most -70 dBc | -67.6 dBc (missed) | ss_hot | schematic |
| select change, peak source current (project goal) | at most 300 uA | 161 uA | ff_cold | schematic |
| select change, lowest mux_out (project goal) | at least 0.08 V | 0.128 V | ff_cold | schematic |
| select change, outgoing source current (project goal) | at most 150 uA | 79.9 uA | ff_cold | schematic |
| select change, uninvolved source current (project goal) | at most 10 uA | 2.24 uA | ff_cold | schematic |

The rows of the model (unity-gain frequency agreement, 5 MHz SFDR), the decoder RTL (bench and reset test) and its OpenROAD flow (slack and violations) have no bench yet. They stand in `signoff/pending` with the other parts not built yet (op amp layout, datasheet, planted faults), so the verdict is SIGNOFF OPEN.

## Set-up

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the gm/ID tables, prints the sizing of the op amp and runs every testbench at the typical corner, ending with its results table. `make check` is the test command: it runs the measurement tests and `signoff run` on every configuration in `signoff/`.

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, Python 3 and `signoff`, the sign-off command of the design flow. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `runab` |
| `benches/` | ngspice testbenches, named as the figures of the specification |
| `runab/` | measurement code: THD from a transient record, loop gain and margins from two AC runs |
| `scripts/` | gm/ID tables from kit sweeps, and the op amp sizing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review table and design notes |
