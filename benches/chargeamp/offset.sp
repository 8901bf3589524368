chargeamp differential output offset at the best code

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

.option abstol=1e-15 rshunt=1e15

* Under mismatch the search's copy of chargeamp_fb draws devices of its own, so each sample's code
* is chosen on pseudo-resistors that differ from the block's. With the code fixed at 0 and at 15
* (this deck at commit 97b20c4, seeds 1 to 200 at tt), a sample's offset moved by at most 0.31 mV
* and the row's 3 sigma by about 0.1 mV, so the choice does not bear on the offset row.
.include $ROOT/benches/chargeamp/best_code.inc

.control
op
let vos_mv = 1000*(v(outp) - v(outn))
let vocm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let moved = abs(v(xdut.vg) - $search_best_vg) + abs(v(outp) - $search_best_outp) + abs(v(outn) - $search_best_outn)

* Judge only the search's operating point, near vcm
* The search has refused every code that is no DC solution, but a latched block has both outputs
* at a rail and reads almost no offset.
if abs(vocm_mv) > 200
  echo "offset: the outputs' common mode sits $&vocm_mv mV from vcm"
else
  if moved > 1e-3
    echo "offset: the operating point has vg and the outputs $&moved V off the search's point"
  else
    print vos_mv vocm_mv
  end
end
.endc
.end
