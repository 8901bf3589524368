* Loop stand-ins of the chargeamp cells

* OTA with a second pole and an optional biquad in the differential path
* Each output takes gm/2 times the filtered differential input into ro to vcm, so a half sees gm.
* The biquad is 1 + filter_k times a unity band-pass at filter_f with Q filter_q, and
* filter_k = 0 leaves it out. The common mode takes gmc through the same pole, inverted,
* and through a biquad of its own with common_k.
.subckt chargeamp_ota vdd vss inp inn outp outn vcm ibias pb
ediff diff 0 inp inn 1
rpole diff pole 1
cpole pole 0 {1/(6.283185307179586*pole2)}
ebandpass bandpass_in 0 pole 0 1
lbandpass bandpass_in bandpass_l {filter_q/(6.283185307179586*filter_f)}
cbandpass bandpass_l bandpass {1/(6.283185307179586*filter_f*filter_q)}
rbandpass bandpass 0 1
bfilter filter 0 v = v(pole) + filter_k*v(bandpass)
gdiffp vcm outp filter 0 {gm/2}
gdiffn outn vcm filter 0 {gm/2}

bcommon common 0 v = (v(inp) + v(inn))/2 - v(vcm)
rcommon common common_pole 1
ccommon common_pole 0 {1/(6.283185307179586*pole2)}
ecommon_bandpass common_bandpass_in 0 common_pole 0 1
lcommon_bandpass common_bandpass_in common_bandpass_l {filter_q/(6.283185307179586*filter_f)}
ccommon_bandpass common_bandpass_l common_bandpass {1/(6.283185307179586*filter_f*filter_q)}
rcommon_bandpass common_bandpass 0 1
bcommon_filter common_filter 0 v = v(common_pole) + common_k*v(common_bandpass)
gcommonp outp vcm common_filter 0 {gmc}
gcommonn outn vcm common_filter 0 {gmc}

rop outp vcm {ro}
ron outn vcm {ro}
rbias ibias vss 1meg
rpb pb vss 1meg
.ends chargeamp_ota

* Feedback halves of 25 fF with a conductance that rises by fb_step each code
* The gate carries the code in tenths of a volt.
.subckt chargeamp_fb inp inn outp outn vg vss
cfp outn inp 25f
bfp outn inp i = v(outn,inp) * 6.283185307179586*25e-15*fb_corner*exp(10*v(vg,vss)*ln(fb_step))
cfn outp inn 25f
bfn outp inn i = v(outp,inn) * 6.283185307179586*25e-15*fb_corner*exp(10*v(vg,vss)*ln(fb_step))
.ends chargeamp_fb

* Decode the code pins into vg
.subckt chargeamp_tune vdd vss vcm pb code3 code2 code1 code0 vg
bvg vg vss v = 0.1*(8*v(code3,vss) + 4*v(code2,vss) + 2*v(code1,vss) + v(code0,vss)) / v(vdd,vss)
.ends chargeamp_tune

* Wire the top as the real one does
.subckt chargeamp vdd vss inp inn outp outn vcm ibias code3 code2 code1 code0
xota vdd vss inp inn outp outn vcm ibias pb chargeamp_ota
xfb inp inn outp outn vg vss chargeamp_fb
xtune vdd vss vcm pb code3 code2 code1 code0 vg chargeamp_tune
.ends chargeamp
