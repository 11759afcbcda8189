runab_mux thd: 1 Vpp, 1 MHz tone on in1 through the selected channel into the follower's input

.include $ROOT/cells/runab_bias.spice
.include $ROOT/cells/runab_opamp.spice
.include $ROOT/cells/runab_pad.spice
.include $ROOT/benches/include/reference.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Vpd pd 0 0
Vpdb pdb 0 {vdd}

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

* static gate levels: channel 1 on, every other one off and shunted
Vgn0 gn0 vss 0
Vgn1 gn1 vss {vdd}
Vgn2 gn2 vss 0
Vgn3 gn3 vss 0
Vgp0 gp0 vss {vdd}
Vgp1 gp1 vss 0
Vgp2 gp2 vss {vdd}
Vgp3 gp3 vss {vdd}
Vsh0 sh0 vss {vdd}
Vsh1 sh1 vss 0
Vsh2 sh2 vss {vdd}
Vsh3 sh3 vss {vdd}

Xdut in0 in1 in2 in3 out gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux

* follower, pad stage and board load
Xbias iref pbias pd pdb vdd vss runab_bias
Xamp out follower follower pbias pd pdb vdd vss runab_opamp
Xpad follower pad vdd vss runab_pad
* wiring of the macro outside the mux, from its flat extraction
* (signoff run signoff/runab_port.toml, pex, read by make wiring)
XCinp out vss cparasitic c=26.0f
XCout follower vss cparasitic c=155.4f
XCbias pbias vss cparasitic c=148.4f
Cload pad 0 7.5p
Rload pad board 100k
Vboard board 0 1.5

* 2 us to settle, then four whole periods
.control
set num_threads=1
save v(out)
tran 2n 6u 0 2n
write mux_thd.raw v(out)
.endc

.end
