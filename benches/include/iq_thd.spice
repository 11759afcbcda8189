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
