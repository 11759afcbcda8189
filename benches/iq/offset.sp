runab_iq offset: every input at 0.9 V, I selected, output offset and common-mode error

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Ven en 0 {vdd}
Vsel sel 0 0
Vocm vocm 0 1.5

Vip src_ip 0 0.9
Vin src_in 0 0.9
Vqp src_qp 0 0.9
Vqn src_qn 0 0.9
Rip src_ip ip 2k
Rin src_in in 2k
Rqp src_qp qp 2k
Rqn src_qn qn 2k

Xdut ip in qp qn sel en iref vocm padp padn vdd vss runab_iq

Rloadp padp board 100k
Rloadn padn board 100k
Vboard board 0 1.5

.control
set num_threads=1
save v(padp) v(padn) v(vocm) v(ip) v(in) v(xdut.follower_p) v(xdut.follower_n) v(xdut.sump) v(xdut.sumn)
save vdd#branch
op

let offset = (v(padp) - v(padn)) * 1e3
let cm_offset = ((v(padp) + v(padn)) / 2 - v(vocm)) * 1e3
let cm_error = abs(cm_offset)
echo "offset_mv = $&offset"
echo "cm_offset_mv = $&cm_offset"
echo "cm_error_mv = $&cm_error"

* shares: each follower's own offset, and the fda's between its summing nodes
let follower_a = (v(xdut.follower_p) - v(ip)) * 1e3
let follower_b = (v(xdut.follower_n) - v(in)) * 1e3
let fda_input = (v(xdut.sump) - v(xdut.sumn)) * 1e3
echo "follower_a_mv = $&follower_a"
echo "follower_b_mv = $&follower_b"
echo "fda_input_mv = $&fda_input"
let idd = -i(vdd) * 1e3
echo "idd_ma = $&idd"
.endc

.end
