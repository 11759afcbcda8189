.subckt runab_iq_follower inp inn out pbias pd pdb vdd vss

* input pair, bulk on vdd
* four 46.75/0.8 um units a side at 60 uA: gm/ID about 12, and 150 um2 a side holds the pair's
* share of the offset near 0.4 mV; the bulk on vdd keeps the pair saturated down to 0.3 V in
XM1_1 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1_2 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1_3 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1_4 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_1 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_2 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_3 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_4 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5

* mirror load, low-voltage cascode
* 43/2 um a side at 60 uA: twice the port core's length halves the mirror's share of the offset,
* and its pole stays above the follower's lower crossover
XM3_1 xa mirror vss vss sg13_hv_nmos w=10.75u l=2u ng=2
XM3_2 xa mirror vss vss sg13_hv_nmos w=10.75u l=2u ng=2
XM3_3 xa mirror vss vss sg13_hv_nmos w=10.75u l=2u ng=2
XM3_4 xa mirror vss vss sg13_hv_nmos w=10.75u l=2u ng=2
XM4_1 xb mirror vss vss sg13_hv_nmos w=10.75u l=2u ng=2
XM4_2 xb mirror vss vss sg13_hv_nmos w=10.75u l=2u ng=2
XM4_3 xb mirror vss vss sg13_hv_nmos w=10.75u l=2u ng=2
XM4_4 xb mirror vss vss sg13_hv_nmos w=10.75u l=2u ng=2
* cascodes as in the port core: cc returns its current through m4c
XM3C_1 mirror vcn xa vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3C_2 mirror vcn xa vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3C_3 mirror vcn xa vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3C_4 mirror vcn xa vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM4C_1 first vcn xb vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM4C_2 first vcn xb vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM4C_3 first vcn xb vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM4C_4 first vcn xb vss sg13_hv_nmos w=10.75u l=0.5u ng=2

* cascode bias
* one pbias unit into the port core's 2/2 um diode
XMB0 vcn pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XMB1 vcn vcn vss vss sg13_hv_nmos w=2u l=2u ng=1

* second stage
* 8 units of 21.6/0.5 um for 120 uA plus the 40 uA that the resistor string returns at its peak:
* gm/ID about 12, so m5 stays saturated with the output at 0.3 V
XM5_1 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_2 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_3 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_4 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_5 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_6 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_7 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_8 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3

* output source
* 6 units for 120 uA: with the 20 kOhm input resistor of the fda, I5 R is 2.4 V
XM6_1 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_2 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_3 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_4 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_5 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_6 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
* keeps the output's swing, coupled through m6's cgd, off the shared pbias line
XRG6 pbias pbias6 vss rhigh w=0.5u l=7u
* cuts m6 on power-down ahead of rg6, as in the port core
XMPU6 pbias6 pdb vdd vdd sg13_hv_pmos w=10u l=0.4u

* tail source
* 6 units for 120 uA
XM7_1 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_2 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_3 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_4 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_5 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_6 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3

* compensation
* about 1.5 pF from out into the cascode's source, for the light load of the resistor string
XCC out xb cap_cmim w=31.6u l=31.6u

* power-down
XMPD first pd vss vss sg13_hv_nmos w=1u l=0.45u
* holds the input at vss while every channel of the mux is open
XMPDIN inp pd vss vss sg13_hv_nmos w=0.3u l=0.45u
XMPDTAIL tail pd vss vss sg13_hv_nmos w=0.3u l=0.45u
* holds the far plate of cc: the output follows the pad through the network, and a floating xb
* would discharge through cc into the pad for tens of microseconds
XMPDX xb pd vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends runab_iq_follower
