runab_iq isolation: the unselected pair driven differentially at 10 MHz, padp - padn

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice

.param selbit=0 aci=0 acq=1

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Ven en 0 {vdd}
Vsel sel 0 {selbit*vdd}
Vocm vocm 0 1.5

* every side at 0.9 V through 2 kOhm, the driven pair in opposite phase, 1 V between its sides
Vip src_ip 0 dc 0.9 ac {aci/2}
Vin src_in 0 dc 0.9 ac {aci/2} 180
Vqp src_qp 0 dc 0.9 ac {acq/2}
Vqn src_qn 0 dc 0.9 ac {acq/2} 180
Rip src_ip ip 2k
Rin src_in in 2k
Rqp src_qp qp 2k
Rqn src_qn qn 2k

Xdut ip in qp qn sel en iref vocm padp padn vdd vss runab_iq

Cloadp padp 0 7.5p
Rloadp padp board 100k
Cloadn padn 0 7.5p
Rloadn padn board 100k
Vboard board 0 1.5

.control
set num_threads=1
save v(padp) v(padn) v(vdd)
save v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.sh0) v(xdut.sh1) v(xdut.sh2) v(xdut.sh3)
set worst = 1000
set faults = 0
set runs = 0
foreach selected 0 1
  alterparam selbit = $selected
  if $selected eq 0
    alterparam aci = 0
    alterparam acq = 1
  else
    alterparam aci = 1
    alterparam acq = 0
  end
  reset

  * the selected channel on, the other open and shunted, on both muxes
  op
  let supply = v(vdd)
  foreach j 0 1 2 3
    let on = $selected eq $j
    let bad = (on and (v(xdut.gn$j) lt supply - 0.3 or v(xdut.gp$j) gt 0.3 or v(xdut.sh$j) gt 0.3))
    let bad = bad or (not on and (v(xdut.gn$j) gt 0.3 or v(xdut.gp$j) lt supply - 0.3 or v(xdut.sh$j) lt supply - 0.3))
    if bad
      let faults = $faults + 1
      set faults = "$&faults"
    end
  end

  ac lin 1 10meg 10meg
  let isolation = -db(v(padp) - v(padn))
  echo "isolation_sel$selected = $&isolation"
  if isolation lt $worst
    set worst = "$&isolation"
  end
  let runs = $runs + 1
  set runs = "$&runs"
end

* a wrong channel state or a missing run leaves the figure unprinted, so the row fails
if $faults eq 0 and $runs eq 2
  echo "isolation_db = $worst"
else
  echo "channel state wrong in $faults cases, $runs of 2 runs"
end
.endc

.end
