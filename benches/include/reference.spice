.subckt bench_iref iref vdd vdd_ref vss

* 10 uA bench reference from vdd
* the output device sits on the measured supply and cannot push the pin above it;
* the diode branch runs from its own source so that it is not counted as port current
XMDIODE gate gate vdd_ref vdd_ref sg13_hv_pmos w=4u l=4u
XMOUT iref gate vdd vdd sg13_hv_pmos w=4u l=4u
ISET gate vss 10u

.ends bench_iref
