select bench: every one-bit and two-bit select change, with skew between sel0 and sel1

.include $ROOT/cells/runab.spice
.include $ROOT/benches/include/reference.spice
.include $ROOT/benches/include/gap_thresholds.spice

* supply and control pins
* the channel sequence 0-1-0-2-0-3-0-3-1-2-1-2-1-3-2-3-0 changes every 500 ns from 600 ns on
* each two-bit change occurs twice, once with sel0 and once with sel1 leading by 5 ns
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Ven en 0 PWL(0 0 100n 0 102n {vdd})
Vsel0 sel0 0 PWL(0 0 600n 0 602n {vdd} 1100n {vdd} 1102n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0
+ 3605n 0 3607n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5605n {vdd} 5607n 0 6105n 0 6107n {vdd}
+ 7100n {vdd} 7102n 0 7600n 0 7602n {vdd} 8105n {vdd} 8107n 0)
Vsel1 sel1 0 PWL(0 0 1600n 0 1602n {vdd} 2100n {vdd} 2102n 0 2605n 0 2607n {vdd} 3105n {vdd} 3107n 0
+ 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4605n 0 4607n {vdd} 5105n {vdd} 5107n 0 5600n 0 5602n {vdd}
+ 6100n {vdd} 6102n 0 6600n 0 6602n {vdd} 8100n {vdd} 8102n 0)

* inputs through 2 kOhm
V0 src0 0 0.3
V1 src1 0 0.7
V2 src2 0 1.1
V3 src3 0 1.5
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

* whole port, the op amp input on mux_out
Xdut in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss runab
Cload pad 0 7.5p
Rload pad mid 100k
Vmid mid 0 1.5

.control
set num_threads=1
save v(in0) v(in1) v(in2) v(in3) v(xdut.mux_out) v(pad)
save v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3)
save v(xdut.sh0) v(xdut.sh1) v(xdut.sh2) v(xdut.sh3)
tran 0.2n 8.6u 0 1n

* break-before-make of the decoder on the mux, from the switch drives as wired in the port
foreach drive gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3
  let $drive = v(xdut.$drive)
end
* changes: start, old channel, new channel
compose start values 600n 1100n 1600n 2100n 2600n 3100n 3600n 4100n 4600n 5100n 5600n 6100n 6600n 7100n 7600n 8100n
compose old values 0 1 0 2 0 3 0 3 1 2 1 2 1 3 2 3
compose new values 1 0 2 0 3 0 3 1 2 1 2 1 3 2 3 0
let spacing = 500n
.include $ROOT/benches/include/gap.control

* source currents in uA
let i0 = abs(0.3 - v(in0)) / 2k * 1e6
let i1 = abs(0.7 - v(in1)) / 2k * 1e6
let i2 = abs(1.1 - v(in2)) / 2k * 1e6
let i3 = abs(1.5 - v(in3)) / 2k * 1e6

* step windows by role
let changes = (time ge 599n) * (time lt 8590n)
let into0 = (time ge 1099n)*(time lt 1590n) + (time ge 2099n)*(time lt 2590n) + (time ge 3099n)*(time lt 3590n) + (time ge 8099n)*(time lt 8590n)
let into1 = (time ge 599n)*(time lt 1090n) + (time ge 4099n)*(time lt 4590n) + (time ge 5099n)*(time lt 5590n) + (time ge 6099n)*(time lt 6590n)
let into2 = (time ge 1599n)*(time lt 2090n) + (time ge 4599n)*(time lt 5090n) + (time ge 5599n)*(time lt 6090n) + (time ge 7099n)*(time lt 7590n)
let into3 = (time ge 2599n)*(time lt 3090n) + (time ge 3599n)*(time lt 4090n) + (time ge 6599n)*(time lt 7090n) + (time ge 7599n)*(time lt 8090n)
let from0 = (time ge 599n)*(time lt 1090n) + (time ge 1599n)*(time lt 2090n) + (time ge 2599n)*(time lt 3090n) + (time ge 3599n)*(time lt 4090n)
let from1 = (time ge 1099n)*(time lt 1590n) + (time ge 4599n)*(time lt 5090n) + (time ge 5599n)*(time lt 6090n) + (time ge 6599n)*(time lt 7090n)
let from2 = (time ge 2099n)*(time lt 2590n) + (time ge 5099n)*(time lt 5590n) + (time ge 6099n)*(time lt 6590n) + (time ge 7599n)*(time lt 8090n)
let from3 = (time ge 3099n)*(time lt 3590n) + (time ge 4099n)*(time lt 4590n) + (time ge 7099n)*(time lt 7590n) + (time ge 8099n)*(time lt 8590n)

* peaks per source: any role, outgoing, neither outgoing nor incoming
let any = vector(4)
let outgoing = vector(4)
let third = vector(4)
let any[0] = vecmax(i0 * changes)
let any[1] = vecmax(i1 * changes)
let any[2] = vecmax(i2 * changes)
let any[3] = vecmax(i3 * changes)
let outgoing[0] = vecmax(i0 * from0)
let outgoing[1] = vecmax(i1 * from1)
let outgoing[2] = vecmax(i2 * from2)
let outgoing[3] = vecmax(i3 * from3)
let third[0] = vecmax(i0 * (changes - from0 - into0))
let third[1] = vecmax(i1 * (changes - from1 - into1))
let third[2] = vecmax(i2 * (changes - from2 - into2))
let third[3] = vecmax(i3 * (changes - from3 - into3))

let peak = vecmax(any)
let outgoing_peak = vecmax(outgoing)
let third_peak = vecmax(third)
let low = vecmin(v(xdut.mux_out) + 10 * (1 - changes))

* pad against the two levels of each change, in mV: below the lower one, above the higher one
let level_from = 0.3 * from0 + 0.7 * from1 + 1.1 * from2 + 1.5 * from3
let level_into = 0.3 * into0 + 0.7 * into1 + 1.1 * into2 + 1.5 * into3
let level_low = (level_from + level_into - abs(level_from - level_into)) / 2
let level_high = (level_from + level_into + abs(level_from - level_into)) / 2
let inside = from0 + from1 + from2 + from3
let pad_under = -1e3 * vecmin(v(pad) - level_low + 10 * (1 - inside))
let pad_over = 1e3 * vecmax(v(pad) - level_high - 10 * (1 - inside))
let pad_low = vecmin(v(pad) + 10 * (1 - inside))
let pad_high = vecmax(v(pad) - 10 * (1 - inside))

echo "peak_source_ua = $&peak"
echo "outgoing_source_ua = $&outgoing_peak"
echo "third_source_ua = $&third_peak"
echo "mux_out_min_v = $&low"
echo "pad_under_mv = $&pad_under"
echo "pad_over_mv = $&pad_over"
echo "pad_min_v = $&pad_low"
echo "pad_max_v = $&pad_high"
.endc

.end
