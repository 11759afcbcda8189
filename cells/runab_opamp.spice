.subckt runab_opamp inp inn out pbias pd vdd vss

* input pair, bulk on vdd
* gm/id 14 at 40 uA, 150 um2 a side for offset; four units a side for a common-centroid array
* the body effect lifts vsg by about 0.4 V at the bottom of the input range, so m1 and m2 stay
* saturated down to 0.2 V at 3.0 V, where the bulk on the tail left them in triode
XM1_1 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1_2 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1_3 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1_4 mirror inn tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_1 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_2 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_3 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5
XM2_4 first inp tail vdd sg13_hv_pmos w=46.75u l=0.8u ng=5

* mirror load
* gm/id 12 at 40 uA and 1 um: vgs 0.73 V, so m5 keeps its gain with the output at 0.3 V;
* four two-finger units a side, so that the layout can place them in a common-centroid row
XM3_1 mirror mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM3_2 mirror mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM3_3 mirror mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM3_4 mirror mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM4_1 first mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM4_2 first mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM4_3 first mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2
XM4_4 first mirror vss vss sg13_hv_nmos w=10.75u l=1u ng=2

* second stage
* 15 units of m4 for 600 uA at the density of m4
XM5_1 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_2 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_3 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_4 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_5 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_6 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_7 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_8 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_9 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_10 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_11 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_12 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_13 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_14 out first vss vss sg13_hv_nmos w=43u l=1u ng=5
XM5_15 out first vss vss sg13_hv_nmos w=43u l=1u ng=5

* output source
* 30 units of the pbias diode for 600 uA
XM6_1 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_2 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_3 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_4 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_5 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_6 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_7 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_8 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_9 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_10 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_11 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_12 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_13 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_14 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_15 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_16 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_17 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_18 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_19 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_20 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_21 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_22 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_23 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_24 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_25 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_26 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_27 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_28 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_29 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6_30 out pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3

* tail source
* 4 units for 80 uA, 2 um long holds the tail within 0.5 % over 1 Vpp
XM7_1 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_2 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_3 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_4 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3

* compensation
* 1.95 pF, set on the loop bench for phase margin at ff_cold
XCC out comp cap_cmim w=36u l=36u
* about 1.07 kOhm, zero placed near the second pole
XRZ comp first vss rppd w=2u l=8u

* power-down
* minimum size, only holds the m5 gate at vss
XMPD first pd vss vss sg13_hv_nmos w=1u l=0.45u
* holds the input at vss: with every channel open, mux_out would float on leakage alone
XMPDIN inp pd vss vss sg13_hv_nmos w=0.3u l=0.45u
* holds the tail at vss: with m7 off and the pair's bulk on vdd it floats on leakage, and the
* disabled operating point at ss, 3.0 V, -40 C did not converge
XMPDTAIL tail pd vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends runab_opamp
