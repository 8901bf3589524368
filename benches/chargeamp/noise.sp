chargeamp_ota input-referred noise density at 20 kHz

* Feed supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.3
iib vss ibias 0.5u

* Load the OTA with CL
xdut vdd vss inp inn outp outn vcm ibias chargeamp_ota
clp outp vss 2p
cln outn vss 2p

* Hold DC through inductors
lfp outn inp 1e6
lfn outp inn 1e6

* Drive the differential input
* The source feeds inp alone and inn is held at AC ground, so its gain is the differential gain.
vin sig 0 dc 0 ac 1
cip sig inp 1
cin 0 inn 1

* Hint the operating point
.nodeset v(inp)=1.3 v(inn)=1.3 v(outp)=1.3 v(outn)=1.3
.nodeset v(xdut.d1p)=0.75 v(xdut.d1n)=0.75 v(xdut.tail)=2.25

.control
* Check the operating point
op
let vocm_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
let vod_mv = 1000*v(outp,outn)
print vocm_mv vod_mv

* Refer output noise to the source
noise v(outp,outn) vin lin 1 20k 20k
setplot noise1
let en_nv = 1e9*inoise_spectrum
let gain_db = db(onoise_spectrum/inoise_spectrum)
print en_nv gain_db
.endc
.end
