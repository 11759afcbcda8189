runab thd of the mux alone: tone on in1 through the selected T-switch into the buffer's input load

.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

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

Xctrl sel1 sel0 en gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 pd pdb vdd vss runab_ctrl
Xmux in0 in1 in2 in3 mux_out gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux

* buffer input load: the follower's input capacitance taken as linear, with the macro's wiring
* outside the mux (input_cap_ff of the thd_buffer bench at ss_hot, 128.0 fF, less the 22.1 fF
* of wiring that the drawn mux carries itself)
.param input_cap=0.106p
XCmux mux_out vss cparasitic c={input_cap}

.control
set num_threads=1
save v(mux_out)
tran 1n 11u 0 1n
write thd_mux.raw v(mux_out)
.endc

.end
