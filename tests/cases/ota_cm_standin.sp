* chargeamp_ota stand-in with a second-order common-mode response
* The outputs' common mode follows vcm through a series R-L-C filter of 1 mH and 1 nF, so that
* omega0 = 1e6 rad/s and zeta = rcm / 2000; kcm scales how much of the step reaches the outputs.
.subckt chargeamp_ota vdd vss inp inn outp outn vcm ibias pb
rcm vcm cmr {rcm}
lcm cmr cmf 1m
ccm cmf 0 1n
ecm cmo 0 cmf 0 {kcm}
eoutp outp cmo inp inn 100
eoutn outn cmo inn inp 100
rbias ibias vss 1meg
.ends chargeamp_ota
