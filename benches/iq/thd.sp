runab_iq thd: 1 Vpp on each side of I in opposite phase, 1 MHz, padp - padn

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref

* tone on ip and in, Q parked at 0.9 V, every side behind 2 kOhm
.param centre=0.9
Vip src_ip 0 sin({centre} 0.5 1meg)
Vin src_in 0 sin({centre} -0.5 1meg)
Vqp src_qp 0 0.9
Vqn src_qn 0 0.9
Rip src_ip ip 2k
Rin src_in in 2k
Rqp src_qp qp 2k
Rqn src_qn qn 2k

Ven en 0 pwl(0 0 20n 0 23n {vdd})
Vsel sel 0 0
Vocm vocm 0 1.5

Xdut ip in qp qn sel en iref vocm padp padn vdd vss runab_iq

Cloadp padp 0 7.5p
Rloadp padp board 100k
Cloadn padn 0 7.5p
Rloadn padn board 100k
Vboard board 0 1.5

* 3 us to settle, then eight whole periods
.control
set num_threads=1
save v(padp) v(padn) v(xdut.mux_p) v(xdut.mux_n) v(xdut.follower_p) v(xdut.follower_n)
tran 1n 11u 0 1n
let pad_diff = v(padp) - v(padn)
settype notype pad_diff
write thd.raw pad_diff

* the same tone after the muxes and after the followers, for the datasheet's split
let mux_diff = v(xdut.mux_p) - v(xdut.mux_n)
let follower_diff = v(xdut.follower_p) - v(xdut.follower_n)
settype notype mux_diff follower_diff
write split.raw mux_diff follower_diff
.endc

.end
