chargeamp_ota common-mode step in the plan's loop

* Supplies and bias; vcm steps up 50 mV at 20 us
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 pwl 0 1.3 20u 1.3 20.1u 1.35
iib vss ibias 0.5u

* Plan's feedback: Cf = 25 fF, CM = 600 fF to the rotor, CL = 2 pF
xdut vdd vss inp inn outp outn vcm ibias pb chargeamp_ota
cfp inp outn 25f
cfn inn outp 25f
rfp inp outn 10g
rfn inn outp 10g
cmp inp rotor 600f
cmn inn rotor 600f
vrot rotor 0 2.8
clp outp vss 2p
cln outn vss 2p

.nodeset v(inp)=1.3 v(inn)=1.3 v(outp)=1.3 v(outn)=1.3
.nodeset v(xdut.d1p)=0.75 v(xdut.d1n)=0.75 v(xdut.tail)=2.25
.nodeset v(xdut.cmi)=1.5 v(xdut.cms)=1.3 v(xdut.cmc)=1.0 v(xdut.cmr)=1.0

.control
tran 20n 60u

* Output common mode before the step, at the end and at its peak
let vocm = (v(outp)+v(outn))/2
meas tran cm_start find vocm at=19u
meas tran cm_end find vocm at=60u
meas tran cm_peak max vocm from=20u to=60u
let cm_settled_mv = 1000*(cm_end-cm_start)
print cm_settled_mv

* Judge the overshoot only where the outputs followed the step
if abs(cm_settled_mv) < 25
  echo "cmstep: the output common mode moved only $&cm_settled_mv mV for a 50 mV step"
else
  let ota_cm_overshoot_pct = 100*(cm_peak-cm_end)/(cm_end-cm_start)
  print ota_cm_overshoot_pct
end
.endc
.end
