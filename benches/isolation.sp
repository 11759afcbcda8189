isolation bench: off-channel feedthrough to the pad at 10 MHz

.include $ROOT/cells/runab.spice
.include $ROOT/benches/include/reference.spice

.param sel1bit=0 sel0bit=0

* supply and static control pins
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Ven en 0 {vdd}
Vsel1 sel1 0 {sel1bit*vdd}
Vsel0 sel0 0 {sel0bit*vdd}

* every input at 0.9 V through 2 kOhm; the control block drives one at a time with ac 1
V0 src0 0 dc 0.9 ac 0
V1 src1 0 dc 0.9 ac 0
V2 src2 0 dc 0.9 ac 0
V3 src3 0 dc 0.9 ac 0
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

* whole port, measured at the loaded pad
Xdut in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss runab
Cload pad 0 7.5p
Rload pad mid 100k
Vmid mid 0 1.5

.control
set num_threads=1
save v(pad) v(vdd)
save v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.sh0) v(xdut.sh1) v(xdut.sh2) v(xdut.sh3)
set worst = 1000
set faults = 0
set runs = 0
foreach b1 0 1
  foreach b0 0 1
    alterparam sel1bit = $b1
    alterparam sel0bit = $b0
    reset

    * exactly the selected channel on, every other one off and shunted
    op
    let supply = v(vdd)
    foreach j 0 1 2 3
      let on = (2 * $b1 + $b0) eq $j
      let bad = (on and (v(xdut.gn$j) lt supply - 0.3 or v(xdut.gp$j) gt 0.3 or v(xdut.sh$j) gt 0.3))
      let bad = bad or (not on and (v(xdut.gn$j) gt 0.3 or v(xdut.gp$j) lt supply - 0.3 or v(xdut.sh$j) lt supply - 0.3))
      if bad
        let faults = $faults + 1
        set faults = "$&faults"
      end
    end

    * each off channel driven in turn
    foreach k 0 1 2 3
      let selected = 2 * $b1 + $b0
      if selected ne $k
        alter V$k acmag=1
        ac lin 1 10meg 10meg
        alter V$k acmag=0
        let isolation = -db(v(pad))
        if isolation lt $worst
          set worst = "$&isolation"
        end
        let runs = $runs + 1
        set runs = "$&runs"
      end
    end
  end
end

* a wrong channel state or a missing run leaves the figure unprinted, so the row fails
if $faults eq 0 and $runs eq 12
  echo "isolation_db = $worst"
else
  echo "channel state wrong in $faults cases, $runs of 12 runs"
end
.endc

.end
