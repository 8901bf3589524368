chargeamp charge gain at 20 kHz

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

* Sensor signal: Vbias = 1.5 V and a differential change dC = 1 fF
.param vbias=1.5 dcap=1f
.csparam vbias={vbias}
.csparam dcap={dcap}

* Inject Vbias d(dC/2)/dt into inp and its negative into inn
* The current is the derivative of Vbias across dC/2, copied into the inputs so that nothing loads them.
* Both copies have no gain until the search is done, so that the signal does not reach the search's analyses.
vsig sig 0 dc 0 ac {vbias}
csig sig sig_return {dcap/2}
vsig_return sig_return 0 0
fsigp 0 inp vsig_return 0
fsign inn 0 vsig_return 0

.option abstol=1e-15 rshunt=1e15

.include $ROOT/benches/chargeamp/best_code.inc

.control
alter fsigp gain = 1
alter fsign gain = 1
ac lin 1 20k 20k

* Compare the differential output with Vbias dC / Cf at Cf = 25 fF
* The magnitude keeps the sign of the real part, so that a swapped polarity reads near -200 %.
let ratio = (v(outp) - v(outn))/(vbias*dcap/25e-15)
let signed = mag(ratio)
if real(ratio) < 0
  let signed = -mag(ratio)
end
let gain_error_pct = 100*(signed - 1)

* Judge only the search's operating point
let moved = abs(mean(real(v(search_vg))) - $search_best_vg) + abs(mean(real(v(search_level_outp))) - $search_best_outp) + abs(mean(real(v(search_level_outn))) - $search_best_outn)
if moved > 1e-3
  echo "ac: the analysis solved vg and the outputs $&moved V off the search's point"
else
  print gain_error_pct
end
.endc
.end
