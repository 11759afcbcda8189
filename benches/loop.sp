runab op amp follower loop, two-run injection

.include $ROOT/benches/include/reference.spice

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
.param level=0.9
Vin source 0 {level}
Rsource source inp 2k

* pad stage and board load
Xpad fb_drv pad vdd vss runab_pad
.param cload=7.5p
Cload pad 0 {cload}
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
save fb_drv fb_in vinj#branch vdd#branch

op
let out_dc = v(fb_drv)
let idd = -i(vdd) * 1e3
echo "out_dc_v = $&out_dc"
echo "idd_ma = $&idd"

ac dec 20 1 1e9
write loop_v.raw v(fb_drv) v(fb_in) i(Vinj)

alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1 1e9
write loop_i.raw v(fb_drv) v(fb_in) i(Vinj)
.endc

.end
