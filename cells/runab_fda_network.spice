.subckt runab_fda_network inp inn sump sumn outp outn vss

* rin = rf = 20 kOhm: the followers hold 66 dB into it at 120 uA (I5 R of 2.4 V)
XRINP inp sump vss rppd w=2u l=154u
XRINN inn sumn vss rppd w=2u l=154u
XRFP outn sump vss rppd w=2u l=154u
XRFN outp sumn vss rppd w=2u l=154u
* 1 pF across every resistor: the feedback factor stays near 1/2 past the crossover, where
* the pair's gates would otherwise take it, and the gain stays flat
XCINP inp sump cap_cmim w=25.8u l=25.8u
XCINN inn sumn cap_cmim w=25.8u l=25.8u
XCFP outn sump cap_cmim w=25.8u l=25.8u
XCFN outp sumn cap_cmim w=25.8u l=25.8u

.ends runab_fda_network
