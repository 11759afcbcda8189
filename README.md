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

RESULTS_TABLE

## Set-up

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the gm/ID tables, prints the sizing of the op amp and runs every testbench on the whole port at the typical corner, ending with its results table. `make check` is the test command: it runs the measurement tests and `signoff run` on every configuration in `signoff/`.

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
