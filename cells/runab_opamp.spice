.subckt runab_opamp inp inn out pbias pd pdb vdd vss

* input pair, bulk on vdd
* two 46.75/0.8 um units a side at 120 uA: gm/ID about 9, so the pair stays linear with the
* differential current that charges Cc at 5 MHz, and 75 um2 a side keeps the offset under 2 mV;
* the body effect lifts vsg by about 0.4 V at the bottom of the input range, so m1 and m2 stay
* saturated down to 0.2 V at 3.0 V, where the bulk on the tail left them in triode
XM1_1 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1_2 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_1 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_2 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5

* mirror load, low-voltage cascode
* 43/1 um a side at 120 uA: its area sets most of the offset, and a longer mirror puts its pole
* inside the loop; four two-finger units a side for a common-centroid row
XM3_1 xa mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM3_2 xa mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM3_3 xa mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM3_4 xa mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM4_1 xb mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM4_2 xb mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM4_3 xb mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM4_4 xb mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
* cascodes at 0.5 um for a fast current buffer: cc returns its current through m4c, so the
* second pole is gm5 cc/(c1 cl) rather than gm5/(c1 + cl); they also hold m3 and m4 at the same
* vds, so m5 need not copy m4's density
XM3C_1 mirror vcn xa vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3C_2 mirror vcn xa vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3C_3 mirror vcn xa vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3C_4 mirror vcn xa vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM4C_1 first vcn xb vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM4C_2 first vcn xb vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM4C_3 first vcn xb vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM4C_4 first vcn xb vss sg13_hv_nmos w=10.75u l=0.5u ng=2

* cascode bias
* one pbias unit, 20 uA, into a 2/2 um diode: vcn 1.17 to 1.34 V over the corners, which holds
* xa and xb at 0.36 to 0.42 V, above m3's saturation and below the mirror node by 0.45 V
XMB0 vcn pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XMB1 vcn vcn vss vss sg13_hv_nmos w=2u l=2u ng=1

* second stage
* 15 units of 21.6/0.5 um at 600 uA: a short m5 keeps c1 small, which sets the second pole;
* the cascoded first stage makes up the gain that the short channel loses
XM5_1 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_2 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_3 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_4 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_5 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_6 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_7 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_8 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_9 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_10 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_11 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_12 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_13 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_14 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5_15 out first vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3

* output source
* 30 units of the pbias diode for 600 uA, their gates behind rg6
XM6_1 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_2 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_3 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_4 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_5 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_6 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_7 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_8 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_9 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_10 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_11 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_12 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_13 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_14 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_15 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_16 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_17 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_18 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_19 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_20 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_21 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_22 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_23 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_24 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_25 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_26 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_27 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_28 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_29 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_30 out pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
* about 20 kOhm: with m6's gates it keeps the output's swing, coupled through m6's cgd, off
* pbias, which feeds the tail and the cascode bias (HD2 at 5 MHz from -62 to -68 dBc at ss_hot);
* on enable it lets m6 turn on some 70 ns after m7, once the first stage holds m5
XRG6 pbias pbias6 vss rhigh w=0.5u l=7u
* cuts m6 on power-down past rg6, whose gates would otherwise follow pbias for some 100 ns while
* m6 drives out and the pad toward vdd
XMPU6 pbias6 pdb vdd vdd sg13_hv_pmos w=10u l=0.4u

* tail source
* 12 units for 240 uA, 2 um long holds the tail within 0.5 % over 1 Vpp
XM7_1 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_2 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_3 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_4 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_5 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_6 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_7 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_8 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_9 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_10 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_11 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_12 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3

* compensation
* about 1.26 pF from out into the cascode's source, set on the loop bench for 60 deg and more at
* ff_cold; the cascode blocks the feedforward path, so no nulling resistor
XCC out xb cap_cmim w=29u l=29u

* power-down
* minimum width: m5 lets go of out a few ns after m6 is cut, which halves the pad's rise on
* power-down
XMPD first pd vss vss sg13_hv_nmos w=0.3u l=0.45u
* holds the input at vss: with every channel open, mux_out would float on leakage alone
XMPDIN inp pd vss vss sg13_hv_nmos w=0.3u l=0.45u
* holds the tail at vss: with m7 off and the pair's bulk on vdd it floats on leakage, and the
* disabled operating point at ss, 3.0 V, -40 C did not converge
XMPDTAIL tail pd vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends runab_opamp
