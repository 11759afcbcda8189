runab_ctrl break-before-make: gap between outgoing and incoming switches on every select change

* switch thresholds, each taken low so that an outgoing switch counts as on as long as
* possible and an incoming one as on as early as possible
* series nmos and shunt: below the hv nmos threshold, source taken at vss
.param vt_n = 0.4
* series pmos: below the hv pmos threshold, source taken at vdd
.param vt_p = 0.4
.csparam vt_n = {vt_n}
.csparam vt_p = {vt_p}
.csparam supply = {vdd}

* supply and control pins
* the channel sequence 0-1-0-2-0-3-0-3-1-2-1-2-1-3-2-3-0 changes every 500 ns from 600 ns on
* each two-bit change occurs twice, once with sel0 and once with sel1 leading by 5 ns
Vdd vdd 0 {vdd}
Vss vss 0 0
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

* decoder on the switch gates, mux out on the follower input
Xctrl sel1 sel0 en gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 pd pdb vdd vss runab_ctrl
Xmux in0 in1 in2 in3 out gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux
XCout out vss cparasitic c=0.24p

.control
set num_threads=1
save gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3
tran 0.1n 8.6u 0 0.25n

* conducting switches, 1 or 0
let series0 = ((v(gn0) gt vt_n) + (v(gp0) lt supply - vt_p)) gt 0
let series1 = ((v(gn1) gt vt_n) + (v(gp1) lt supply - vt_p)) gt 0
let series2 = ((v(gn2) gt vt_n) + (v(gp2) lt supply - vt_p)) gt 0
let series3 = ((v(gn3) gt vt_n) + (v(gp3) lt supply - vt_p)) gt 0
let shunt0 = v(sh0) gt vt_n
let shunt1 = v(sh1) gt vt_n
let shunt2 = v(sh2) gt vt_n
let shunt3 = v(sh3) gt vt_n

* changes: start, old channel, new channel
compose start values 600n 1100n 1600n 2100n 2600n 3100n 3600n 4100n 4600n 5100n 5600n 6100n 6600n 7100n 7600n 8100n
compose old values 0 1 0 2 0 3 0 3 1 2 1 2 1 3 2 3
compose new values 1 0 2 0 3 0 3 1 2 1 2 1 3 2 3 0

let series_gap = 1e6
let shunt_in_gap = 1e6
let shunt_out_gap = 1e6
let missing = 0
let change = 0
while change < 16
  let t0 = start[change]
  let from = old[change]
  let to = new[change]
  let out_series = (from eq 0) * series0 + (from eq 1) * series1 + (from eq 2) * series2 + (from eq 3) * series3
  let in_series = (to eq 0) * series0 + (to eq 1) * series1 + (to eq 2) * series2 + (to eq 3) * series3
  let out_shunt = (from eq 0) * shunt0 + (from eq 1) * shunt1 + (from eq 2) * shunt2 + (from eq 3) * shunt3
  let in_shunt = (to eq 0) * shunt0 + (to eq 1) * shunt1 + (to eq 2) * shunt2 + (to eq 3) * shunt3
  let before = (time ge t0 - 20n) * (time lt t0)
  let window = (time ge t0) * (time lt t0 + 490n)
  let after = (time ge t0 + 470n) * (time lt t0 + 490n)

* each edge must exist: settled states before and after the change
  let settled_before = vecmin(out_series + 2 * (1 - before)) + vecmin(in_shunt + 2 * (1 - before)) - vecmax(in_series * before) - vecmax(out_shunt * before)
  let settled_after = vecmin(in_series + 2 * (1 - after)) + vecmin(out_shunt + 2 * (1 - after)) - vecmax(out_series * after) - vecmax(in_shunt * after)
  if settled_before + settled_after < 4
    echo "change $&change from $&from to $&to: edges not found"
    let missing = missing + 1
  else
    let out_series_off = vecmax(time * out_series * window)
    let in_series_on = vecmin(time + 1 - in_series * window)
    let in_shunt_off = vecmax(time * in_shunt * window)
    let out_shunt_on = vecmin(time + 1 - out_shunt * window)
    let gap = (in_series_on - out_series_off) * 1e9
    let gap_in = (in_series_on - in_shunt_off) * 1e9
    let gap_out = (out_shunt_on - out_series_off) * 1e9
    echo "change $&change from $&from to $&to: series $&gap ns, incoming shunt $&gap_in ns, outgoing shunt $&gap_out ns"
    if gap < series_gap
      let series_gap = gap
    end
    if gap_in < shunt_in_gap
      let shunt_in_gap = gap_in
    end
    if gap_out < shunt_out_gap
      let shunt_out_gap = gap_out
    end
  end
  let change = change + 1
end

if missing = 0
  let gap_ns = series_gap
  if shunt_in_gap < gap_ns
    let gap_ns = shunt_in_gap
  end
  if shunt_out_gap < gap_ns
    let gap_ns = shunt_out_gap
  end
  echo "series_gap_ns = $&series_gap"
  echo "shunt_in_gap_ns = $&shunt_in_gap"
  echo "shunt_out_gap_ns = $&shunt_out_gap"
  echo "gap_ns = $&gap_ns"
end
.endc

.end
