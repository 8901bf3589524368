* Ideal chargeamp_ota stand-in with its outputs centred on vcm
.subckt chargeamp_ota vdd vss inp inn outp outn vcm ibias pb
eoutp outp vcm inp inn 1e4
eoutn outn vcm inn inp 1e4
rbias ibias vss 1meg
.ends chargeamp_ota
