chargeamp supply current and output common mode at the best code

* Feed supplies and bias through ammeters
vdd vdd_src 0 {vdd}
vsupply vdd_src vdd 0
vss vss 0 0
vcm vcm_src 0 1.3
vcmin vcm_src vcm 0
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
op
* ibias adds its own 0.5 uA
let itotal_ua = 1e6*(i(vsupply) + i(vcmin) + 0.5e-6)
let vocm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let moved = abs(v(xdut.vg) - $search_best_vg) + abs(v(outp) - $search_best_outp) + abs(v(outn) - $search_best_outn)

* Judge only the search's operating point, near vcm
* The search has refused every code that is no DC solution, but a latched block with both outputs
* at a rail passes that guard and can draw less current than a working one.
if abs(vocm_error_mv) > 200
  echo "op: the outputs' common mode sits $&vocm_error_mv mV from vcm"
else
  if moved > 1e-3
    echo "op: the operating point has vg and the outputs $&moved V off the search's point"
  else
    print itotal_ua vocm_error_mv
  end
end
.endc
.end
