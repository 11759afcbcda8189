.subckt runab_bias iref pbias pd pdb vdd vss

* reference diode
* enable switch, a few mV drop at 10 uA
XMEN iref pdb diode vss sg13_hv_nmos w=4u l=0.45u
* gm/id 8 at 10 uA, 2 um long
XMD diode diode vss vss sg13_hv_nmos w=8.2u l=2u
* minimum size, discharges the diode when disabled
XMDOFF diode pd vss vss sg13_hv_nmos w=1u l=0.45u
* holds the released pin at vdd, where the reference leaves it, so it never floats on leakage
XMPUREF iref pdb vdd vdd sg13_hv_pmos w=0.6u l=0.4u

* 2:1 mirror
* two units of the diode for 20 uA
XMN1 sink diode vss vss sg13_hv_nmos w=8.2u l=2u
XMN2 sink diode vss vss sg13_hv_nmos w=8.2u l=2u
* enable switch, a few mV drop at 20 uA
XMSW pbias pdb sink vss sg13_hv_nmos w=4u l=0.45u

* pbias diode
* gm/id 6 at 20 uA, the unit of m6 and m7
XMP pbias pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
* pulls pbias to vdd when disabled, small for low leakage
XMPU pbias pdb vdd vdd sg13_hv_pmos w=2u l=0.4u

.ends runab_bias
