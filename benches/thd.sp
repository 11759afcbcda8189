runab thd: 1 Vpp, 1 MHz tone on in1 through the mux to the loaded pad

.include $ROOT/cells/runab.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref

* tone on in1, the other inputs parked at 0.9 V
.param centre=0.9
V0 src0 0 0.9
V1 src1 0 sin({centre} 0.5 1meg)
V2 src2 0 0.9
V3 src3 0 0.9
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

Ven en 0 pwl(0 0 20n 0 23n {vdd})
Vsel0 sel0 0 pwl(0 0 20n 0 23n {vdd})
Vsel1 sel1 0 0

Xdut in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss runab

Cload pad 0 7.5p
Rload pad mid 100k
Vmid mid 0 1.5

* 2 us to settle, then four whole periods
.control
set num_threads=1
save v(pad)
tran 2n 6u 0 2n
write thd.raw v(pad)
.endc

.end
