chargeamp high-pass corner of each half at the best code

* Feed supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.3
iib vss ibias 0.5u

* Block with the sensor and loads
xdut vdd vss inp inn outp outn vcm ibias code3 code2 code1 code0 chargeamp
cmp inp rotor 600f
cmn inn rotor 600f
vrot rotor 0 2.8
clp outp vss 2p
cln outn vss 2p

* Settle the tiny admittances that the search and the corner read
* The pseudo-resistors carry femtoamperes, and the default abstol of 1 pA leaves their inner nodes millivolts off.
.option abstol=1e-15 rshunt=1e15

.include $ROOT/benches/chargeamp/best_code.inc

.control
* Half p: inject into inp and read outn
* The search's own injection sources carry the signal, and each sweep reads its own vg.
alter fsearch_p gain = 1
ac dec 50 0.1 30k
alter fsearch_p gain = 0
let moved = abs(mean(real(v(search_vg))) - $search_best_vg) + abs(mean(real(v(search_level_outp))) - $search_best_outp) + abs(mean(real(v(search_level_outn))) - $search_best_outn)
set hp_moved = "$&moved"
meas ac ref_p find vm(outn) at=20k
let gain = abs(v(outn))/ref_p
meas ac corner_p when gain=0.70710678 rise=last
if $hp_moved > 1e-3
  echo "hp: the sweep into inp solved vg and the outputs $hp_moved V off the search's point; its corner is not printed"
else
  let corner_hz = corner_p
  print corner_hz
end

* Half n: inject into inn and read outp
alter fsearch_n gain = 1
ac dec 50 0.1 30k
alter fsearch_n gain = 0
let moved = abs(mean(real(v(search_vg))) - $search_best_vg) + abs(mean(real(v(search_level_outp))) - $search_best_outp) + abs(mean(real(v(search_level_outn))) - $search_best_outn)
set hp_moved = "$&moved"
meas ac ref_n find vm(outp) at=20k
let gain = abs(v(outp))/ref_n
meas ac corner_n when gain=0.70710678 rise=last
if $hp_moved > 1e-3
  echo "hp: the sweep into inn solved vg and the outputs $hp_moved V off the search's point; its corner is not printed"
else
  let corner_hz = corner_n
  print corner_hz
end

* Copy steps of each half that do not rise
if $search_bad = 0
  let code_steps_wrong = $search_wrong_p
  print code_steps_wrong
  let code_steps_wrong = $search_wrong_n
  print code_steps_wrong
end
.endc
.end
