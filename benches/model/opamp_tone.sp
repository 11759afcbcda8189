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
Xamp inp out out pbias pd pdb vdd vss runab_opamp

* tone from a 2 kOhm source
Vin source 0 sin(@centre@ @amplitude@ @frequency@)
Rsource source inp 2k

* pad stage and board load
Xpad out pad vdd vss runab_pad
Cload pad 0 7.5p
Rload pad board 100k
Vboard board 0 1.5

* wiring of the macro outside the op amp, bias and pad stage, from its flat extraction
* (signoff run signoff/runab_port.toml, pex, read by make wiring)
XCinp inp vss cparasitic c=23.1f
XCout out vss cparasitic c=2.7f
XCbias pbias vss cparasitic c=16.3f

.control
set num_threads=1
save pad
tran @step@ @stop@ 0 @step@
write opamp_tone.raw v(pad)
.endc

.end
