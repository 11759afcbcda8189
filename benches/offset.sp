runab op amp follower offset at 0.9 V

.include $ROOT/benches/include/reference.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* follower
Xbias iref pbias pd pdb vdd vss runab_bias
Xamp inp out out pbias pd pdb vdd vss runab_opamp

* input from a 2 kOhm source
Vin source 0 0.9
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
save source out vdd vdd#branch xamp.tail xamp.first pbias
op

let offset = (v(out) - v(source)) * 1e3
echo "offset_mv = $&offset"

* operating point
let idd = -i(vdd) * 1e3
let vsg_pair = v(xamp.tail) - v(source)
let vgs_second = v(xamp.first)
let vsg_source = v(vdd) - v(pbias)
echo "idd_ma = $&idd"
echo "vsg_pair_v = $&vsg_pair"
echo "vgs_second_v = $&vgs_second"
echo "vsg_source_v = $&vsg_source"
let sane = (idd gt 0.5) and (idd lt 1.2) and (vsg_pair gt 0.4) and (vsg_pair lt 1.6) and (vgs_second gt 0.5) and (vgs_second lt 1.2)
echo "bias_sane = $&sane"
.endc

.end
