chargeamp common-mode step at the best code

* Feed supplies and bias; vcm steps up 50 mV at 20 us
* The search's operating points see the pwl value at t = 0, so the step comes only in the transient.
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 pwl 0 1.3 20u 1.3 20.1u 1.35
iib vss ibias 0.5u

* Block with the sensor and loads
xdut vdd vss inp inn outp outn vcm ibias code3 code2 code1 code0 chargeamp
cmp inp rotor 600f
cmn inn rotor 600f
vrot rotor 0 2.8
clp outp vss 2p
cln outn vss 2p

.option abstol=1e-15 rshunt=1e15

.include $ROOT/benches/chargeamp/best_code.inc

.control
* Cap the time step at 50 ns
* The overshoot then reads 0.04 percentage points above a run at 10 ns, in a third of the time that 20 ns takes.
tran 20n 120u 0 50n

* Judge only a run that starts from the search's operating point
let moved = abs(v(xdut.vg)[0] - $search_best_vg) + abs(v(outp)[0] - $search_best_outp) + abs(v(outn)[0] - $search_best_outn)
if moved > 1e-3
  echo "cmfb: the run starts with vg and the outputs $&moved V off the search's point"
  quit
end

* Output common mode before the step, at the end and at its peak
* Read the end at 120 us, because the CMFB's integral path still moves the common mode by 0.2 mV at 60 us.
* At tt the overshoot read 17.24 % with the end at 120 us and 17.27 % with it at 200 us.
let vocm = (v(outp)+v(outn))/2
meas tran cm_start find vocm at=19u
meas tran cm_end find vocm at=120u
meas tran cm_peak max vocm from=20u to=120u
let cm_settled_mv = 1000*(cm_end-cm_start)
print cm_settled_mv

* Judge the overshoot only where the outputs followed the step
if abs(cm_settled_mv) < 25
  echo "cmfb: the output common mode moved only $&cm_settled_mv mV for a 50 mV step"
else
  let overshoot_pct = 100*(cm_peak-cm_end)/(cm_end-cm_start)
  print overshoot_pct
end
.endc
.end
