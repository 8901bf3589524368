* Ideal chargeamp_ota stand-in with known input noise
* Its only noise is the thermal noise of rnoise in series with inp, so en = sqrt(4kT rnoise).
.subckt chargeamp_ota vdd vss inp inn outp outn vcm ibias pb
rnoise inp inr {rnoise}
eoutp outp vcm inr inn 5e4
eoutn outn vcm inn inr 5e4
rbias ibias vss 1meg
.ends chargeamp_ota
