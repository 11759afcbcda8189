runab op amp follower, tone through the 2 kOhm source

.include @header@
.include @netlist@
.include @reference@

* supplies and reference
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* op amp and bias
Xbias iref pbias pd pdb vdd vss runab_bias
Xamp inp out out pbias pd vdd vss runab_opamp

* tone from a 2 kOhm source
Vin source 0 sin(@centre@ @amplitude@ @frequency@)
Rsource source inp 2k

* pad stage and board load
Xpad out pad vdd vss runab_pad
Cload pad 0 7.5p
Rload pad board 100k
Vboard board 0 1.5

* estimated wire loads
XCinp inp vss cparasitic c=40f
XCout out vss cparasitic c=60f
XCbias pbias vss cparasitic c=20f

.control
set num_threads=1
save pad
tran @step@ @stop@ 0 @step@
write opamp_tone.raw v(pad)
.endc

.end
