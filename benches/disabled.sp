runab disabled: supply current and pad leakage with enable low

.include $ROOT/cells/runab.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref

V0 src0 0 0.3
V1 src1 0 0.7
V2 src2 0 1.1
V3 src3 0 1.5
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

* enable low; select pins left at mid-supply, as if undriven
Ven en 0 0
Vsel0 sel0 0 {vdd/2}
Vsel1 sel1 0 {vdd/2}

Xdut in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss runab

* pad held at 0 V, then at the supply
Vpad pad 0 pwl(0 0 10u 0 10.1u {vdd})

* the disabled circuit's floating nodes take the state that gmin stepping leaves them in; source
* stepping, where the configuration starts every other bench, leaves them elsewhere (0.0246
* against 0.0175 uA of the pair's disabled current at ff_cold), so this deck keeps gmin stepping
.option gminsteps=1

.control
set num_threads=1
save i(Vdd) i(Vpad) iref
* the circuit is static but for the pad's one ramp at 10 us, so steps may reach 100 ns
tran 10n 20u 0 100n
meas tran idd_low avg i(Vdd) from=8u to=10u
meas tran idd_high avg i(Vdd) from=18u to=20u
meas tran pad_low avg i(Vpad) from=8u to=10u
meas tran pad_high avg i(Vpad) from=18u to=20u
meas tran iref_v avg v(iref) from=18u to=20u

let idd_ua = abs(idd_low) * 1e6
if abs(idd_high) * 1e6 > idd_ua
  let idd_ua = abs(idd_high) * 1e6
end
let pad_leak_na = abs(pad_low) * 1e9
if abs(pad_high) * 1e9 > pad_leak_na
  let pad_leak_na = abs(pad_high) * 1e9
end
echo "idd_ua = $&idd_ua"
echo "pad_leak_na = $&pad_leak_na"
echo "iref_v = $&iref_v"
.endc

.end
