* Single-pole chargeamp_ota stand-in
* A gain of 5e4 with its pole at 159 Hz, so that the loop bench finds a crossing, and rnoise in series with inp.
.subckt chargeamp_ota vdd vss inp inn outp outn vcm ibias pb
rnoise inp inr {rnoise}
gdiffp vcm outp inr inn 50u
gdiffn outn vcm inr inn 50u
rop outp vcm 1g
ron outn vcm 1g
cop outp vcm 1p
con outn vcm 1p
rbias ibias vss 1meg
.ends chargeamp_ota
