runab_iq function: I then Q at the ends of the input range, vocm at 1.4 V and at 1.6 V

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref

* I at +1.2 V and Q at -1.2 V, each side behind 2 kOhm
Vip src_ip 0 1.5
Vin src_in 0 0.3
Vqp src_qp 0 0.3
Vqn src_qn 0 1.5
Rip src_ip ip 2k
Rin src_in in 2k
Rqp src_qp qp 2k
Rqn src_qn qn 2k

* disabled, enabled on I, Q, disabled; then again with vocm at 1.6 V
Ven en 0 pwl(0 0 1u 0 1.003u {vdd} 6u {vdd} 6.003u 0 8u 0 8.003u {vdd} 13u {vdd} 13.003u 0)
Vsel sel 0 pwl(0 0 4u 0 4.003u {vdd} 7u {vdd} 7.003u 0 11u 0 11.003u {vdd})
Vocm vocm 0 pwl(0 1.4 7u 1.4 7.1u 1.6)

Xdut ip in qp qn sel en iref vocm padp padn vdd vss runab_iq

* pad loads
.param cload=7.5p
Cloadp padp 0 {cload}
Rloadp padp board 100k
Cloadn padn 0 {cload}
Rloadn padn board 100k
Vboard board 0 1.5

.control
set num_threads=1
save v(padp) v(padn)
tran 2n 14u 0 20n

* settled pads over the last half microsecond of each window
meas tran p_i14 avg v(padp) from=3.5u to=4u
meas tran n_i14 avg v(padn) from=3.5u to=4u
meas tran p_q14 avg v(padp) from=5.5u to=6u
meas tran n_q14 avg v(padn) from=5.5u to=6u
meas tran p_i16 avg v(padp) from=10.5u to=11u
meas tran n_i16 avg v(padn) from=10.5u to=11u
meas tran p_q16 avg v(padp) from=12.5u to=13u
meas tran n_q16 avg v(padn) from=12.5u to=13u

let dm_i14 = abs(p_i14 - n_i14 - 1.2) * 1e3
let dm_q14 = abs(p_q14 - n_q14 + 1.2) * 1e3
let dm_i16 = abs(p_i16 - n_i16 - 1.2) * 1e3
let dm_q16 = abs(p_q16 - n_q16 + 1.2) * 1e3
let cm_i14 = abs((p_i14 + n_i14) / 2 - 1.4) * 1e3
let cm_q14 = abs((p_q14 + n_q14) / 2 - 1.4) * 1e3
let cm_i16 = abs((p_i16 + n_i16) / 2 - 1.6) * 1e3
let cm_q16 = abs((p_q16 + n_q16) / 2 - 1.6) * 1e3

let dm_all = vector(4)
let dm_all[0] = dm_i14
let dm_all[1] = dm_q14
let dm_all[2] = dm_i16
let dm_all[3] = dm_q16
let cm_all = vector(4)
let cm_all[0] = cm_i14
let cm_all[1] = cm_q14
let cm_all[2] = cm_i16
let cm_all[3] = cm_q16
let dm_error = vecmax(dm_all)
let cm_error = vecmax(cm_all)
let error = dm_error
if cm_error > error
  let error = cm_error
end
echo "error_mv = $&error"
echo "dm_error_mv = $&dm_error"
echo "cm_error_mv = $&cm_error"
echo "dm_i14_mv = $&dm_i14"
echo "dm_q14_mv = $&dm_q14"
echo "dm_i16_mv = $&dm_i16"
echo "dm_q16_mv = $&dm_q16"
echo "cm_i14_mv = $&cm_i14"
echo "cm_q14_mv = $&cm_q14"
echo "cm_i16_mv = $&cm_i16"
echo "cm_q16_mv = $&cm_q16"

* enable: time for each pad to settle within 1 mV of its level on I
let settle_p = abs(v(padp) - p_i14)
let settle_n = abs(v(padn) - n_i14)
meas tran settled_p when settle_p=1m cross=last from=1u to=4u
meas tran settled_n when settle_n=1m cross=last from=1u to=4u
let enable_p_ns = (settled_p - 1u) * 1e9
let enable_n_ns = (settled_n - 1u) * 1e9
let enable_ns = enable_p_ns
if enable_n_ns > enable_ns
  let enable_ns = enable_n_ns
end
echo "enable_ns = $&enable_ns"
echo "enable_padp_ns = $&enable_p_ns"
echo "enable_padn_ns = $&enable_n_ns"

* select change from I to Q at vocm 1.4 V
let settle_qp = abs(v(padp) - p_q14)
let settle_qn = abs(v(padn) - n_q14)
meas tran settled_qp when settle_qp=1m cross=last from=4u to=6u
meas tran settled_qn when settle_qn=1m cross=last from=4u to=6u
let select_ns = (settled_qp - 4u) * 1e9
if settled_qn > settled_qp
  let select_ns = (settled_qn - 4u) * 1e9
end
echo "select_settle_ns = $&select_ns"

* excursions past the new level on the select changes: padn rises and padp falls
meas tran top_n14 max v(padn) from=4u to=5.5u
meas tran bottom_p14 min v(padp) from=4u to=5.5u
meas tran top_n16 max v(padn) from=11u to=12.5u
meas tran bottom_p16 min v(padp) from=11u to=12.5u
let over_14 = (top_n14 - n_q14) * 1e3
let over_16 = (top_n16 - n_q16) * 1e3
let under_14 = (p_q14 - bottom_p14) * 1e3
let under_16 = (p_q16 - bottom_p16) * 1e3
let pad_over = over_14
if over_16 > pad_over
  let pad_over = over_16
end
let pad_under = under_14
if under_16 > pad_under
  let pad_under = under_16
end
echo "pad_over_mv = $&pad_over"
echo "pad_under_mv = $&pad_under"

* highest and lowest pad from the first enable to the last disable
meas tran pad_top_p max v(padp) from=1u to=13u
meas tran pad_top_n max v(padn) from=1u to=13u
meas tran pad_bottom_p min v(padp) from=1u to=13u
meas tran pad_bottom_n min v(padn) from=1u to=13u
let pad_peak = max(pad_top_p, pad_top_n)
let pad_low = min(pad_bottom_p, pad_bottom_n)
echo "pad_peak_v = $&pad_peak"
echo "pad_lowest_v = $&pad_low"

* disables: each pad's highest level against the higher of its level before and the board's 1.5 V,
* and its lowest against the lower of the two
meas tran off_top_p14 max v(padp) from=6u to=8u
meas tran off_top_n14 max v(padn) from=6u to=8u
meas tran off_top_p16 max v(padp) from=13u to=14u
meas tran off_top_n16 max v(padn) from=13u to=14u
meas tran off_bottom_p14 min v(padp) from=6u to=8u
meas tran off_bottom_n14 min v(padn) from=6u to=8u
meas tran off_bottom_p16 min v(padp) from=13u to=14u
meas tran off_bottom_n16 min v(padn) from=13u to=14u
let rise_p14 = (off_top_p14 - max(p_q14, 1.5)) * 1e3
let rise_n14 = (off_top_n14 - max(n_q14, 1.5)) * 1e3
let rise_p16 = (off_top_p16 - max(p_q16, 1.5)) * 1e3
let rise_n16 = (off_top_n16 - max(n_q16, 1.5)) * 1e3
let drop_p14 = (min(p_q14, 1.5) - off_bottom_p14) * 1e3
let drop_n14 = (min(n_q14, 1.5) - off_bottom_n14) * 1e3
let drop_p16 = (min(p_q16, 1.5) - off_bottom_p16) * 1e3
let drop_n16 = (min(n_q16, 1.5) - off_bottom_n16) * 1e3
* excursions beyond those bounds, zero where the pads stay inside them
let disable_rise = max(0, max(max(rise_p14, rise_n14), max(rise_p16, rise_n16)))
let disable_drop = max(0, max(max(drop_p14, drop_n14), max(drop_p16, drop_n16)))
let disable_peak = max(max(off_top_p14, off_top_n14), max(off_top_p16, off_top_n16))
echo "disable_rise_mv = $&disable_rise"
echo "disable_drop_mv = $&disable_drop"
echo "disable_peak_v = $&disable_peak"

* pads for the datasheet's enable plot
write function.raw v(padp) v(padn)
.endc

.end
