runab op amp open loop, output swing against the input difference at the tone centre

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

* op amp and bias, inn held at the tone centre
Xbias iref pbias pd pdb vdd vss runab_bias
Xamp inp inn out pbias pd pdb vdd vss runab_opamp
Vcentre inn 0 @centre@
Vdiff inp inn 0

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
save out
dc Vdiff -@span@ @span@ @increment@
write opamp_swing.raw v(out)
.endc

.end
