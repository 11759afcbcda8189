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

* disables = 0 stops after the four channel windows, where the mismatch row reads its figure
.param disables=1
.csparam disables={disables}

* disabled, enabled on in0, then in1, in2, in3, disabled from 1.5 V; enabled again on in0 and
* disabled from 0.3 V
Ven en 0 pwl(0 0 0.2u 0 0.203u {vdd} 6.2u {vdd} 6.203u 0 7u 0 7.003u {vdd} 8.5u {vdd} 8.503u 0)
Vsel0 sel0 0 pwl(0 0 1.7u 0 1.703u {vdd} 3.2u {vdd} 3.203u 0 4.7u 0 4.703u {vdd} 6.6u {vdd} 6.603u 0)
Vsel1 sel1 0 pwl(0 0 3.2u 0 3.203u {vdd} 6.6u {vdd} 6.603u 0)

Xdut in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss runab

* pad load
.param cload=7.5p
Cload pad 0 {cload}
Rload pad mid 100k
Vmid mid 0 1.5

.control
set num_threads=1
save v(pad)
* a 15 ns maximum step: at 20 ns one of the 30 mismatch samples stopped on a step too small
* while the pad slewed after the re-enable
if disables > 0
  tran 2n 9.3u 0 15n
else
  tran 2n 6.2u 0 15n
end

* settled error over the last half microsecond of each window
meas tran pad0 avg v(pad) from=1.2u to=1.7u
meas tran pad1 avg v(pad) from=2.7u to=3.2u
meas tran pad2 avg v(pad) from=4.2u to=4.7u
meas tran pad3 avg v(pad) from=5.7u to=6.2u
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

* enable from the disabled pad: peak, lowest point and time to settle within 1 mV of in0
meas tran enable_peak_v max v(pad) from=0.2u to=1.7u
meas tran enable_low_v min v(pad) from=0.2u to=1.7u
let settle_error = abs(v(pad) - pad0)
meas tran settled_at when settle_error=1m cross=last from=0.2u to=1.7u
let enable_ns = (settled_at - 0.2u) * 1e9
echo "enable_ns = $&enable_ns"

* select changes: time to settle within 1 mV of the new channel
let settle1 = abs(v(pad) - pad1)
let settle2 = abs(v(pad) - pad2)
let settle3 = abs(v(pad) - pad3)
meas tran settled1_at when settle1=1m cross=last from=1.7u to=3.2u
meas tran settled2_at when settle2=1m cross=last from=3.2u to=4.7u
meas tran settled3_at when settle3=1m cross=last from=4.7u to=6.2u
let select_ns = (settled1_at - 1.7u) * 1e9
if (settled2_at - 3.2u) * 1e9 > select_ns
  let select_ns = (settled2_at - 3.2u) * 1e9
end
if (settled3_at - 4.7u) * 1e9 > select_ns
  let select_ns = (settled3_at - 4.7u) * 1e9
end
echo "select_settle_ns = $&select_ns"

* disables from 1.5 V and from 0.3 V: highest pad against the higher of its level before and
* the board's 1.5 V, and lowest pad against the lower of the two
if disables > 0
  meas tran pad0_again avg v(pad) from=8u to=8.5u
  meas tran off_top_high max v(pad) from=6.2u to=7u
  meas tran off_bottom_high min v(pad) from=6.2u to=7u
  meas tran off_top_low max v(pad) from=8.5u to=9.3u
  meas tran off_bottom_low min v(pad) from=8.5u to=9.3u
  let rise_high = (off_top_high - max(pad3, 1.5)) * 1e3
  let rise_low = (off_top_low - max(pad0_again, 1.5)) * 1e3
  let drop_high = (min(pad3, 1.5) - off_bottom_high) * 1e3
  let drop_low = (min(pad0_again, 1.5) - off_bottom_low) * 1e3
  * excursions beyond those bounds, zero where the pad stays inside them
  let disable_rise = max(0, max(rise_high, rise_low))
  let disable_drop = max(0, max(drop_high, drop_low))
  echo "disable_rise_mv = $&disable_rise"
  echo "disable_drop_mv = $&disable_drop"
  echo "disable_peak_v = $&off_top_high"
  echo "disable_low_peak_v = $&off_top_low"
end
.endc

.end
