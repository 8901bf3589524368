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

* Inject the sensor's signal current into one input at a time
* The current is the derivative of a test voltage on 1 fF, copied into the input so that nothing loads it.
vsig sig 0 dc 0 ac 1
csig sig sig_return 1f
vsig_return sig_return 0 0
fsigp 0 inp vsig_return 0
fsign 0 inn vsig_return 0

* Settle the tiny admittances that the search and the corner read
* The pseudo-resistors carry femtoamperes, and the default abstol of 1 pA leaves their inner nodes millivolts off.
.option abstol=1e-15 rshunt=1e15

.include $ROOT/benches/chargeamp/best_code.inc

.control
* Half p: inject into inp and read outn
alter fsigp gain = 1
ac dec 50 0.1 30k
meas ac ref_p find vm(outn) at=20k
let gain = abs(v(outn))/ref_p
meas ac corner_p when gain=0.70710678 rise=last
let corner_hz = corner_p
print corner_hz

* Half n: inject into inn and read outp
alter fsigp gain = 0
alter fsign gain = 1
ac dec 50 0.1 30k
meas ac ref_n find vm(outp) at=20k
let gain = abs(v(outp))/ref_n
meas ac corner_n when gain=0.70710678 rise=last
let corner_hz = corner_n
print corner_hz

* Admittance steps of each half that do not rise
if $search_bad = 0
  let code_steps_wrong = $search_wrong_p
  print code_steps_wrong
  let code_steps_wrong = $search_wrong_n
  print code_steps_wrong
end
.endc
.end
