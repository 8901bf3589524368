* Single-pole chargeamp_ota stand-in
* Each output takes gm times the differential input into ro to vcm, so the differential gain is 2 gm ro
* and the unity gain with a load c is 2 gm / (2 pi c). rsupply draws a known current from vdd.
.subckt chargeamp_ota vdd vss inp inn outp outn vcm ibias pb
gp vcm outp inp inn {gm}
gn vcm outn inn inp {gm}
rop outp vcm {ro}
ron outn vcm {ro}
rsupply vdd vss {rsupply}
rbias ibias vss 1meg
.ends chargeamp_ota
