runab function: each channel selected in turn, settled pad error

.include $ROOT/cells/runab.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref

* inputs behind their 2 kOhm sources
V0 src0 0 0.3
V1 src1 0 0.7
V2 src2 0 1.1
V3 src3 0 1.5
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

* disabled, enabled on in0, then in1, in2, in3, then disabled again
Ven en 0 pwl(0 0 1u 0 1.003u {vdd} 11u {vdd} 11.003u 0)
Vsel0 sel0 0 pwl(0 0 3.5u 0 3.503u {vdd} 6u {vdd} 6.003u 0 8.5u 0 8.503u {vdd})
Vsel1 sel1 0 pwl(0 0 6u 0 6.003u {vdd})

Xdut in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss runab

* pad load
.param cload=7.5p
Cload pad 0 {cload}
Rload pad mid 100k
Vmid mid 0 1.5

.control
set num_threads=1
save v(pad)
tran 2n 15u 0 5n

* settled error over the last microsecond of each window
meas tran pad0 avg v(pad) from=2.5u to=3.5u
meas tran pad1 avg v(pad) from=5u to=6u
meas tran pad2 avg v(pad) from=7.5u to=8.5u
meas tran pad3 avg v(pad) from=10u to=11u
meas tran pad_off avg v(pad) from=14.5u to=15u
let error0 = abs(pad0 - 0.3) * 1e3
let error1 = abs(pad1 - 0.7) * 1e3
let error2 = abs(pad2 - 1.1) * 1e3
let error3 = abs(pad3 - 1.5) * 1e3
let error = error0
if error1 > error
  let error = error1
end
if error2 > error
  let error = error2
end
if error3 > error
  let error = error3
end
echo "error_mv = $&error"
echo "in0_error_mv = $&error0"
echo "in1_error_mv = $&error1"
echo "in2_error_mv = $&error2"
echo "in3_error_mv = $&error3"
echo "pad_disabled_v = $&pad_off"

* enable from the disabled pad: peak, lowest point and time to settle within 1 mV of in0
meas tran enable_peak_v max v(pad) from=1u to=3.5u
meas tran enable_low_v min v(pad) from=1u to=3.5u
let settle_error = abs(v(pad) - pad0)
meas tran settled_at when settle_error=1m cross=last from=1u to=3.5u
let enable_ns = (settled_at - 1u) * 1e9
echo "enable_ns = $&enable_ns"

* select changes: time to settle within 1 mV of the new channel
let settle1 = abs(v(pad) - pad1)
let settle2 = abs(v(pad) - pad2)
let settle3 = abs(v(pad) - pad3)
meas tran settled1_at when settle1=1m cross=last from=3.5u to=6u
meas tran settled2_at when settle2=1m cross=last from=6u to=8.5u
meas tran settled3_at when settle3=1m cross=last from=8.5u to=11u
let select_ns = (settled1_at - 3.5u) * 1e9
if (settled2_at - 6u) * 1e9 > select_ns
  let select_ns = (settled2_at - 6u) * 1e9
end
if (settled3_at - 8.5u) * 1e9 > select_ns
  let select_ns = (settled3_at - 8.5u) * 1e9
end
echo "select_settle_ns = $&select_ns"
.endc

.end
