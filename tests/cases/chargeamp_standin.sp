* Tabled chargeamp stand-in

* Table each half's conductance against the gate
* The gate carries the tune code in tenths of a volt, and each table holds one conductance per code.
* Each conductance grows by exp(level_gain (v(inp) - 1.3 V)), as a pseudo-resistor's follows its source.
.subckt chargeamp_fb inp inn outp outn vg vss
cfp outn inp 25f
bfp outn inp i = v(outn,inp) * pwl(v(vg,vss), ${table_p}) * exp(${level_gain} * (v(inp,vss) - 1.3))
cfn outp inn 25f
bfn outp inn i = v(outp,inn) * pwl(v(vg,vss), ${table_n}) * exp(${level_gain} * (v(inn,vss) - 1.3))
.ends chargeamp_fb

* Decode the code pins into vg
* At code false_code vg moves by false_vg, and the whole of vg follows vcm by tune_follow and vdd by tune_supply.
.subckt chargeamp_tune vdd vss vcm pb code3 code2 code1 code0 vg
bcode code vss v = (8*v(code3,vss) + 4*v(code2,vss) + 2*v(code1,vss) + v(code0,vss)) / v(vdd,vss)
bvg vg vss v = 0.1*v(code,vss) + (abs(v(code,vss) - ${false_code}) < 0.5 ? ${false_vg} : 0) + ${tune_follow}*(v(vcm,vss) - 1.3) + ${tune_supply}*(v(vdd,vss) - 3.3)
.ends chargeamp_tune

.subckt chargeamp vdd vss inp inn outp outn vcm ibias code3 code2 code1 code0
xtune vdd vss vcm pb code3 code2 code1 code0 vg chargeamp_tune

* Amplify with the outputs' common mode at vcm plus cm_offset
bcm cmo vss v = v(vcm,vss) + ${cm_offset}
eoutp outp cmo inp inn 1e6
eoutn outn cmo inn inp 1e6

* Close both halves through two cells in parallel
* The series source holds inp offset_p off outn at DC, as a leaking pseudo-resistor would.
voffset outn_fb outn ${offset_p}
xfb1 inp inn outp outn_fb vg vss chargeamp_fb
xfb2 inp inn outp outn_fb vg vss chargeamp_fb

* Draw the set currents from vdd and vcm, and false_current more at code false_code
bsupply vdd vss i = ${supply_current} + (abs(v(xtune.code,vss) - ${false_code}) < 0.5 ? ${false_current} : 0)
icm vcm vss ${cm_current}
rbias ibias vss 1meg
.ends chargeamp
