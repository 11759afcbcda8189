runab_mux isolation at 10 MHz: each off channel driven in turn, the follower's input as the load

.include $ROOT/cells/runab_bias.spice
.include $ROOT/cells/runab_opamp.spice
.include $ROOT/cells/runab_pad.spice
.include $ROOT/benches/include/reference.spice

.param selected=0
.param ac0=0 ac1=0 ac2=0 ac3=0

* supplies and reference
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* every input at 0.9 V through 2 kOhm, the driven one with ac 1
V0 src0 0 dc 0.9 ac {ac0}
V1 src1 0 dc 0.9 ac {ac1}
V2 src2 0 dc 0.9 ac {ac2}
V3 src3 0 dc 0.9 ac {ac3}
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

* static gate levels: the selected channel on, every other one off and shunted
Vgn0 gn0 vss {selected == 0 ? vdd : 0}
Vgn1 gn1 vss {selected == 1 ? vdd : 0}
Vgn2 gn2 vss {selected == 2 ? vdd : 0}
Vgn3 gn3 vss {selected == 3 ? vdd : 0}
Vgp0 gp0 vss {selected == 0 ? 0 : vdd}
Vgp1 gp1 vss {selected == 1 ? 0 : vdd}
Vgp2 gp2 vss {selected == 2 ? 0 : vdd}
Vgp3 gp3 vss {selected == 3 ? 0 : vdd}
Vsh0 sh0 vss {selected == 0 ? 0 : vdd}
Vsh1 sh1 vss {selected == 1 ? 0 : vdd}
Vsh2 sh2 vss {selected == 2 ? 0 : vdd}
Vsh3 sh3 vss {selected == 3 ? 0 : vdd}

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

.control
set num_threads=1
save out follower
set worst = 1000
set faults = 0
set runs = 0
foreach s 0 1 2 3
  foreach k 0 1 2 3
    if $s ne $k
      alterparam selected = $s
      alterparam ac0 = 0
      alterparam ac1 = 0
      alterparam ac2 = 0
      alterparam ac3 = 0
      alterparam ac$k = 1
      reset

      * the follower must sit at the inputs' 0.9 V, or its input is no fair load
      op
      let bad = abs(v(follower) - 0.9) gt 0.05
      if bad
        let faults = $faults + 1
        set faults = "$&faults"
      end

      * a failed ac leaves the op plot current, whose points stays 0
      let points = 0
      ac lin 1 10meg 10meg
      let points = length(frequency)
      if points eq 1
        let isolation = -db(v(out))
        if isolation lt $worst
          set worst = "$&isolation"
        end
        let runs = $runs + 1
        set runs = "$&runs"
      end
    end
  end
end

* a follower off its operating point or a missing run leaves the figure unprinted, so the row fails
if $faults eq 0 and $runs eq 12
  echo "isolation_db = $worst"
else
  echo "follower off its operating point in $faults cases, $runs of 12 runs"
end
.endc

.end
