.subckt runab_pad core pad vdd vss

* series resistor
* wide body carries a discharge without fusing; 5u x 1.7u gives about 100 ohm at typical
XRS core pad vss rppd w=5u l=1.7u

* gate-off clamps
* 4 x 5u fingers, enough to take a discharge to the rails; their junctions add about 20 fF to the pad
XMCN pad vss vss vss sg13_hv_nmos w=20u l=0.6u ng=4
XMCP pad vdd vdd vdd sg13_hv_pmos w=20u l=0.6u ng=4

.ends runab_pad
