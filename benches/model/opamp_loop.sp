runab op amp open loop with its pad stage and load, two-run injection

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
Xamp inp fb_in fb_drv pbias pd pdb vdd vss runab_opamp

* input from a 2 kOhm source
Vin source 0 @level@
Rsource source inp 2k

* pad stage and board load
Xpad fb_drv pad vdd vss runab_pad
Cload pad 0 7.5p
Rload pad board 100k
Vboard board 0 1.5

* wiring of the macro outside the op amp, bias and pad stage, from its flat extraction
* (signoff run signoff/runab_port.toml, pex, read by make wiring)
XCinp inp vss cparasitic c=23.1f
XCout fb_drv vss cparasitic c=2.7f
XCbias pbias vss cparasitic c=16.3f

* loop break between out and inn
Vinj fb_in fb_drv dc 0 ac 1
Iinj 0 fb_in dc 0 ac 0

.control
set num_threads=1
save fb_drv fb_in vinj#branch

ac dec 20 1 1e9
write opamp_loop_v.raw v(fb_drv) v(fb_in) i(Vinj)

alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1 1e9
write opamp_loop_i.raw v(fb_drv) v(fb_in) i(Vinj)
.endc

.end
