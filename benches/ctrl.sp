runab_ctrl disabled: decoder supply current with enable low, driving the mux switch gates

* the default gmin of 1e-12 S across every junction adds up to about a nanoampere,
* more than the leakage itself, and its share depends on how the solution was reached
.option gmin=1e-15

* supplies, the decoder on a source of its own
Vdd vdd 0 {vdd}
Vctrl vdd_ctrl 0 {vdd}
Vss vss 0 0

* enable low; select pins at mid-supply, as if undriven
Ven en 0 0
Vsel0 sel0 0 {vdd/2}
Vsel1 sel1 0 {vdd/2}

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
Xctrl sel1 sel0 en gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 pd pdb vdd_ctrl vss runab_ctrl
Xmux in0 in1 in2 in3 out gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux
XCout out vss cparasitic c=0.24p

.control
set num_threads=1
save i(Vctrl)
tran 10n 10u

* the sentinel stays if the measure fails
let idd = 1
meas tran idd avg i(Vctrl) from=8u to=10u
if idd = 1
  echo "disabled current not measured"
else
  let disabled_ua = abs(idd) * 1e6
  echo "disabled_ua = $&disabled_ua"
end
.endc

.end
