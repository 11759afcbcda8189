.subckt runab_fda_amp inp inn outp outn sensep sensen vocm pbias pd pdb vdd vss

* input pair, bulk on the tail
* four 46.75/0.8 um units a side at 80 uA: gm/ID about 11, and 150 um2 a side keeps the pair's
* share of the offset near 0.4 mV; the inputs sit at 0.7 to 1.6 V, so the bulk on the tail
* leaves the tail source its headroom at 3.0 V
XM1P_1 firstp inp tail tail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1P_2 firstp inp tail tail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1P_3 firstp inp tail tail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1P_4 firstp inp tail tail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1N_1 firstn inn tail tail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1N_2 firstn inn tail tail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1N_3 firstn inn tail tail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM1N_4 firstn inn tail tail sg13_hv_pmos w=46.75u l=0.8u ng=5

* first-stage loads, set by the common-mode loop, low-voltage cascode
* four 10/2 um units a side at 80 uA: gm/ID about 7, long and wide so that their mismatch adds
* little to the offset and to the output common mode
XM3P_1 xp cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XM3P_2 xp cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XM3P_3 xp cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XM3P_4 xp cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XM3N_1 xn cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XM3N_2 xn cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XM3N_3 xn cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XM3N_4 xn cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XM3PC_1 firstp vcn xp vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3PC_2 firstp vcn xp vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3PC_3 firstp vcn xp vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3PC_4 firstp vcn xp vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3NC_1 firstn vcn xn vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3NC_2 firstn vcn xn vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3NC_3 firstn vcn xn vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XM3NC_4 firstn vcn xn vss sg13_hv_nmos w=10.75u l=0.5u ng=2

* cascode bias
XMB0 vcn pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XMB1 vcn vcn vss vss sg13_hv_nmos w=2u l=2u ng=1

* second stage
* 8 units of 21.6/0.5 um a side for 300 uA plus the pad, string and averager currents
XM5P_1 outp firstp vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5P_2 outp firstp vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5P_3 outp firstp vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5P_4 outp firstp vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5P_5 outp firstp vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5P_6 outp firstp vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5P_7 outp firstp vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5P_8 outp firstp vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5N_1 outn firstn vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5N_2 outn firstn vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5N_3 outn firstn vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5N_4 outn firstn vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5N_5 outn firstn vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5N_6 outn firstn vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5N_7 outn firstn vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3
XM5N_8 outn firstn vss vss sg13_hv_nmos w=21.6u l=0.5u ng=3

* output sources
* 15 units a side for 300 uA: the pad's 7.5 pF takes 24 uA at the peak of 1 MHz, the string
* 40 uA and the board's 100 kOhm 7 uA, so the class-A stage swings well inside its bias
XM6P_1 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_2 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_3 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_4 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_5 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_6 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_7 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_8 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_9 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_10 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_11 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_12 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_13 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_14 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6P_15 outp pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_1 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_2 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_3 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_4 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_5 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_6 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_7 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_8 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_9 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_10 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_11 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_12 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_13 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_14 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM6N_15 outn pbias6 vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
* one gate resistor for both sides: their differential swing cancels on pbias6
XRG6 pbias pbias6 vss rhigh w=0.5u l=7u
* cuts both sides' m6 on power-down ahead of rg6, as in the port core
XMPU6 pbias6 pdb vdd vdd sg13_hv_pmos w=10u l=0.4u

* tail source
* 8 units for 160 uA
XM7_1 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_2 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_3 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_4 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_5 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_6 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_7 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM7_8 tail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3

* compensation, each output into its own cascode's source
XCCP outp xp cap_cmim w=36.5u l=36.5u
XCCN outn xn cap_cmim w=36.5u l=36.5u

* output common-mode sense
* 200 kOhm a side, ten times the network's resistors; the series gates open the averager while
* disabled, so that it never joins the two pads
XRAP sensep avgp vss rppd w=1u l=770u
XRAN sensen avgn vss rppd w=1u l=770u
XMSAP avgp pdb cm vss sg13_hv_nmos w=2u l=0.45u
XMSAPP avgp pd cm vdd sg13_hv_pmos w=2u l=0.4u
XMSAN avgn pdb cm vss sg13_hv_nmos w=2u l=0.45u
XMSANP avgn pd cm vdd sg13_hv_pmos w=2u l=0.4u
* 0.5 pF across each side keeps the sense flat past the loop's crossover against the gate load
XCAP sensep cm cap_cmim w=18.3u l=18.3u
XCAN sensen cm cap_cmim w=18.3u l=18.3u

* common-mode amplifier, bulk on its tail
* four units a side at 80 uA, as the pair: 150 um2 a side keeps its own offset near 0.5 mV, and
* gm/ID about 11 divides the loads' mismatch against the diodes; half its gm, which the loads
* see, stays at half of the pair's
XM8S_1 cmc cm ctail ctail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM8S_2 cmc cm ctail ctail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM8S_3 cmc cm ctail ctail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM8S_4 cmc cm ctail ctail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM8R_1 cmr vocm ctail ctail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM8R_2 cmr vocm ctail ctail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM8R_3 cmr vocm ctail ctail sg13_hv_pmos w=46.75u l=0.8u ng=5
XM8R_4 cmr vocm ctail ctail sg13_hv_pmos w=46.75u l=0.8u ng=5
* 8 units for 160 uA
XM9_1 ctail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM9_2 ctail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM9_3 ctail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM9_4 ctail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM9_5 ctail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM9_6 ctail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM9_7 ctail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
XM9_8 ctail pbias vdd vdd sg13_hv_pmos w=28.35u l=2u ng=3
* cascoded diodes of the load unit, one to one with each side's load
XMD_1 xd cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XMD_2 xd cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XMD_3 xd cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XMD_4 xd cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
XMDC_1 cmc vcn xd vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XMDC_2 cmc vcn xd vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XMDC_3 cmc vcn xd vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XMDC_4 cmc vcn xd vss sg13_hv_nmos w=10.75u l=0.5u ng=2
* the same on the reference side, so both drains of the pair sit alike
XMR_1 xr cmr vss vss sg13_hv_nmos w=10u l=2u ng=2
XMR_2 xr cmr vss vss sg13_hv_nmos w=10u l=2u ng=2
XMR_3 xr cmr vss vss sg13_hv_nmos w=10u l=2u ng=2
XMR_4 xr cmr vss vss sg13_hv_nmos w=10u l=2u ng=2
XMRC_1 cmr vcn xr vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XMRC_2 cmr vcn xr vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XMRC_3 cmr vcn xr vss sg13_hv_nmos w=10.75u l=0.5u ng=2
XMRC_4 cmr vcn xr vss sg13_hv_nmos w=10.75u l=0.5u ng=2

* power-down
* the outputs are left free: through the network and the pad stage they sit on the pads
XMPDP firstp pd vss vss sg13_hv_nmos w=1u l=0.45u
XMPDN firstn pd vss vss sg13_hv_nmos w=1u l=0.45u
XMPDTAIL tail pd vss vss sg13_hv_nmos w=0.3u l=0.45u
XMPDCTAIL ctail pd vss vss sg13_hv_nmos w=0.3u l=0.45u
XMPDCM cm pd vss vss sg13_hv_nmos w=0.3u l=0.45u
* hold the far plates of the compensation capacitors, whose outputs follow the pads
XMPDXP xp pd vss vss sg13_hv_nmos w=0.3u l=0.45u
XMPDXN xn pd vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends runab_fda_amp
