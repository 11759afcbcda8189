runab_opamp alone: unity-gain follower on the pad resistor and load, two-run injection

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* bias: a kit diode of the pbias unit fed with 20 uA, as runab_bias does
Ibias pbias 0 20u
XMP pbias pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XCbias pbias vss cparasitic c=20f

* op amp, input from a 2 kOhm source
Xamp inp fb_in fb_drv pbias pd pdb vdd vss runab_opamp
Vin source 0 0.9
Rsource source inp 2k

* series resistor of the pad stage and board load
XRS fb_drv pad vss rppd w=5u l=1.7u
Cload pad 0 7.5p
Rload pad board 100k
Vboard board 0 1.5

* loop break between out and inn
Vinj fb_in fb_drv dc 0 ac 1
Iinj 0 fb_in dc 0 ac 0

.control
set num_threads=1
save fb_drv fb_in vinj#branch

op
let out_dc = v(fb_drv)
echo "out_dc_v = $&out_dc"

ac dec 20 1 1e9
write loop_v.raw v(fb_drv) v(fb_in) i(Vinj)

alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1 1e9
write loop_i.raw v(fb_drv) v(fb_in) i(Vinj)
.endc

.end
