* switch thresholds, each taken low so that an outgoing switch counts as on as long as
* possible and an incoming one as on as early as possible
* series nmos and shunt: below the hv nmos threshold, source taken at vss
.param vt_n = 0.4
* series pmos: below the hv pmos threshold, source taken at vdd
.param vt_p = 0.4
.csparam vt_n = {vt_n}
.csparam vt_p = {vt_p}
.csparam supply = {vdd}
