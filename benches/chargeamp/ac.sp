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

* Sensor signal: Vbias = 1.5 V and a sinusoidal differential change dC of 0.1 fF peak at 20 kHz
.param vbias=1.5 dcap=0.1f
.csparam vbias={vbias}
.csparam dcap={dcap}

* Inject Vbias d(dC/2)/dt into inp and its negative into inn
* The current is that of dC/2 under a sine of Vbias, copied into the inputs so that nothing loads them.
* Both copies have no gain until the search is done, so that the signal does not reach the search's analyses.
vsig sig 0 dc 0 sin(0 {vbias} 20k)
csig sig sig_return {dcap/2}
vsig_return sig_return 0 0
fsigp 0 inp vsig_return 0
fsign inn 0 vsig_return 0

* Set abstol far below the signal current, 9.4 pA peak, which is only nine times the default
.option abstol=1e-15 rshunt=1e15

.include $ROOT/benches/chargeamp/best_code.inc

.control
alter fsigp gain = 1
alter fsign gain = 1

* Run 30 cycles for the high-pass to settle and read the next two, at 100 steps a cycle
* The small-signal gain at the pseudo-resistors' DC point is ill-conditioned, because each device
* has only microvolts across it, so the gain is read in a transient that takes them through both signs.
save outp outn xdut.vg
tran 0.5u 1.6m 0 0.5u

* Judge only a run that starts from the search's operating point
let moved = abs(v(xdut.vg)[0] - $search_best_vg) + abs(v(outp)[0] - $search_best_outp) + abs(v(outn)[0] - $search_best_outn)
if moved > 1e-3
  echo "ac: the run starts with vg and the outputs $&moved V off the search's point"
  quit
end

* Take the two cycles from 1.5 ms on a uniform grid, without the end point
linearize v(outp) v(outn) v(xdut.vg)
let window_outp = v(outp)[3000,3199]
let window_outn = v(outn)[3000,3199]
let window_vg = v(xdut.vg)[3000,3199]
let window_time = time[3000,3199]

* Judge only a window whose mean levels stay at the search's point
let moved = abs(mean(window_vg) - $search_best_vg) + abs(mean(window_outp) - $search_best_outp) + abs(mean(window_outn) - $search_best_outn)
if moved > 1e-3
  echo "ac: the output window sits with vg and the outputs $&moved V off the search's point"
  quit
end

* Fit an offset, a linear drift and the fundamental to the differential output
* Over whole cycles the sine and cosine are orthogonal to each other and to a constant, so the drift's
* slope comes from its part orthogonal to both, and the fundamental from projections once the drift is removed.
let differential = window_outp - window_outn
let phase = 2*pi*20e3*window_time
let sine = sin(phase)
let cosine = cos(phase)
let centred = window_time - mean(window_time)
let drift = centred - 2*mean(centred*sine)*sine - 2*mean(centred*cosine)*cosine
let slope = mean(differential*drift)/mean(drift*drift)
let differential = differential - slope*centred
let in_phase = 2*mean(differential*sine)
let quadrature = 2*mean(differential*cosine)

* Compare the fundamental with Vbias dC / Cf at Cf = 25 fF
* The magnitude keeps the sign of the in-phase part, so that a swapped polarity reads near -200 %.
let ratio = sqrt(in_phase^2 + quadrature^2)/(vbias*dcap/25e-15)
if in_phase < 0
  let ratio = -ratio
end
let gain_error_pct = 100*(ratio - 1)
print gain_error_pct
.endc
.end
