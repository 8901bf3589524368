chargeamp_ota input-referred noise density at 20 kHz

* Feed supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.3
iib vss ibias 0.5u

* Load the OTA with CL
xdut vdd vss inp inn outp outn vcm ibias pb chargeamp_ota
clp outp vss 2p
cln outn vss 2p

* Hold DC through inductors
* cm_shift moves the inputs' common mode above the outputs' (input_noise_cm sets it through at).
.param cm_shift=0
lfp outn servop 1e6
lfn outp servon 1e6
vshiftp inp servop {cm_shift}
vshiftn inn servon {cm_shift}

* Drive the differential input
* The source feeds inp alone and inn is held at AC ground, so its gain is the differential gain.
vin sig 0 dc 0 ac 1
cip sig inp 1
cin 0 inn 1

* Hint the operating point
.nodeset v(inp)={1.3+cm_shift} v(inn)={1.3+cm_shift} v(outp)=1.3 v(outn)=1.3
.nodeset v(xdut.d1p)=0.75 v(xdut.d1n)=0.75 v(xdut.tail)=2.25
.nodeset v(xdut.cmi)=1.5 v(xdut.cms)=1.3 v(xdut.cmc)=1.0 v(xdut.cmr)=1.0

* Help Newton through the high-gain common-mode integrator
* Some mismatch samples fail to converge from the default start and fall back to a transient
* that ends off the DC solution. A 1e15 Ohm shunt on every node, 100 times weaker than gmin, avoids it.
.option itl1=2000 rshunt=1e15

.control
op
let vocm_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
let vicm_mv = 1000*((v(inp)+v(inn))/2-v(vcm))
let vod_mv = 1000*v(outp,outn)
let servo_uv = 1e6*(abs(v(outn,servop))+abs(v(outp,servon)))
print vocm_mv vicm_mv vod_mv servo_uv

* Judge nothing from a point that is not a DC solution
* An inductor carries no voltage at DC, so a voltage across one marks a failed operating point.
if servo_uv > 1
  echo "noise: no DC solution, the servo inductors carry $&servo_uv uV"
else
  noise v(outp,outn) vin lin 1 20k 20k
  setplot noise1
  let en_nv = 1e9*inoise_spectrum
  let gain_db = db(onoise_spectrum/inoise_spectrum)
  print en_nv gain_db
end
.endc
.end
