chargeamp input noise of the OTA and output noise of the block at 20 kHz

* Feed supplies
vdd vdd_src 0 {vdd}
vss vss 0 0
vcm vcm_src 0 1.3

* Load the OTA alone with CL
iota_bias vss ota_ibias 0.5u
xota vdd_src vss ota_inp ota_inn ota_outp ota_outn vcm_src ota_ibias ota_pb chargeamp_ota
clotap ota_outp vss 2p
clotan ota_outn vss 2p

* Hold the OTA's DC through inductors
* cm_shift moves the inputs' common mode above the outputs' (input_noise_cm sets it through at).
.param cm_shift=0
lfp ota_outn ota_servop 1e6
lfn ota_outp ota_servon 1e6
vshiftp ota_inp ota_servop {cm_shift}
vshiftn ota_inn ota_servon {cm_shift}

* Drive the OTA's differential input
* The source feeds ota_inp alone and ota_inn is held at AC ground, so its gain is the differential gain.
vin sig 0 dc 0 ac 1
cip sig ota_inp 1
cin 0 ota_inn 1

* Feed the block through ammeters
vsupply vdd_src vdd 0
vcmin vcm_src vcm 0
iib vss ibias 0.5u

* Block with the sensor and loads
xdut vdd vss inp inn outp outn vcm ibias code3 code2 code1 code0 chargeamp
cmp inp rotor 600f
cmn inn rotor 600f
vrot rotor 0 2.8
clp outp vss 2p
cln outn vss 2p

* Inject the sensor's current into the inputs
* The current is the derivative of a test voltage on 1 fF, copied into each input so that nothing loads it.
vsig block_sig 0 dc 0 ac 1
csig block_sig sig_return 1f
vsig_return sig_return 0 0
fsigp 0 inp vsig_return 0
fsign 0 inn vsig_return 0

* Copy the feedback path for its own noise
* Ideal sources hold its terminals at the block's DC levels, so no block noise reaches it.
* Each H source turns the short-circuit noise current into an input into a voltage.
xfb_noise fbcopy_inp fbcopy_inn fbcopy_outp fbcopy_outn fbcopy_gate vss chargeamp_fb
vhold_inp fbcopy_inp 0 dc 1.3 ac 1
vhold_inn fbcopy_inn 0 1.3
vhold_outp fbcopy_outp 0 1.3
vhold_outn fbcopy_outn 0 1.3
vhold_gate fbcopy_gate 0 0.6
hfbp fb_noise_p 0 vhold_inp 1
hfbn fb_noise_n 0 vhold_inn 1

* Read the temperature and the kit's mismatch switch
btemperature temperature 0 v = temper
vmismatch mismatch_switch 0 {MC_MM_SWITCH}

* Hint the operating point
.nodeset v(ota_inp)={1.3+cm_shift} v(ota_inn)={1.3+cm_shift} v(ota_outp)=1.3 v(ota_outn)=1.3
.nodeset v(xota.d1p)=0.75 v(xota.d1n)=0.75 v(xota.tail)=2.25
.nodeset v(xota.cmi)=1.5 v(xota.cms)=1.3 v(xota.cmc)=1.0 v(xota.cmr)=1.0

* Start the noise copy's stack nodes at its terminals' level
* From 0 V they cost about 390 Newton iterations in a mismatch sample at tt, against 23 from here.
.nodeset v(xfb_noise.prp_1)=1.3 v(xfb_noise.prp_2)=1.3 v(xfb_noise.prp_3)=1.3 v(xfb_noise.prp_4)=1.3 v(xfb_noise.prp_5)=1.3
.nodeset v(xfb_noise.prp_6)=1.3 v(xfb_noise.prp_7)=1.3 v(xfb_noise.prp_8)=1.3 v(xfb_noise.prp_9)=1.3 v(xfb_noise.prp_10)=1.3
.nodeset v(xfb_noise.prp_11)=1.3 v(xfb_noise.prp_12)=1.3 v(xfb_noise.prp_13)=1.3 v(xfb_noise.prp_14)=1.3 v(xfb_noise.prp_15)=1.3
.nodeset v(xfb_noise.prn_1)=1.3 v(xfb_noise.prn_2)=1.3 v(xfb_noise.prn_3)=1.3 v(xfb_noise.prn_4)=1.3 v(xfb_noise.prn_5)=1.3
.nodeset v(xfb_noise.prn_6)=1.3 v(xfb_noise.prn_7)=1.3 v(xfb_noise.prn_8)=1.3 v(xfb_noise.prn_9)=1.3 v(xfb_noise.prn_10)=1.3
.nodeset v(xfb_noise.prn_11)=1.3 v(xfb_noise.prn_12)=1.3 v(xfb_noise.prn_13)=1.3 v(xfb_noise.prn_14)=1.3 v(xfb_noise.prn_15)=1.3

* Help Newton through the high-gain common-mode integrator
* Some mismatch samples fail to converge from the default start and fall back to a transient
* that ends off the DC solution. A 1e15 Ohm shunt on every node, 100 times weaker than gmin, avoids it.
.option itl1=400 rshunt=1e15

.control
op
let vocm_mv = 1000*((v(ota_outp)+v(ota_outn))/2-v(vcm_src))
let vicm_mv = 1000*((v(ota_inp)+v(ota_inn))/2-v(vcm_src))
let vod_mv = 1000*v(ota_outp,ota_outn)
let servo_uv = 1e6*(abs(v(ota_outn,ota_servop))+abs(v(ota_outp,ota_servon)))
print vocm_mv vicm_mv vod_mv servo_uv

* Measure the block only at cm_shift = 0 and without mismatch
* The other runs judge the OTA's figures alone, so they skip the block's code search and analyses to save time.
* The block still loads in them, because a netlist .if makes ngspice evaluate kit models whose parameters this corner leaves undefined.
set block_run = 1
if abs(v(ota_inp) - v(ota_servop)) > 1e-6
  set block_run = 0
end
if v(mismatch_switch) > 0.5
  set block_run = 0
end

* Judge nothing from a point that is not a DC solution
* An inductor carries no voltage at DC, so a voltage across one marks a failed operating point.
set ota_en = 0
if servo_uv > 1
  echo "noise: no DC solution, the servo inductors carry $&servo_uv uV"
else
  noise v(ota_outp,ota_outn) vin lin 1 20k 20k
  setplot noise1
  let en_nv = 1e9*inoise_spectrum
  let gain_db = db(onoise_spectrum/inoise_spectrum)
  print en_nv gain_db
  set ota_en = "$&en_nv"
end

* Stop before the code search when the block is not measured
if $block_run = 0
  echo "noise: the block is measured only at cm_shift = 0 without mismatch"
  quit
end

* Settle the tiny admittances that the search and the noise copy read
* The pseudo-resistors carry femtoamperes, and the default abstol of 1 pA leaves their inner nodes millivolts off.
* It is set here, after the OTA's figures, so that they stay as they were.
option abstol=1e-15
.endc

.include $ROOT/benches/chargeamp/best_code.inc

.control
* Settle the block at the best code, at the search's operating point
op
let moved = abs(v(xdut.vg) - $search_best_vg) + abs(v(outp) - $search_best_outp) + abs(v(outn) - $search_best_outn)
if moved > 1e-3
  echo "noise: the block's operating point has vg and the outputs $&moved V off the search's point"
  quit
end

* Supply current, temperature and gate level
* ibias adds its own 0.5 uA
let itotal = i(vsupply) + i(vcmin) + 0.5e-6
let block_itotal_ua = 1e6*itotal
let vg_v = v(xdut.vg)
print block_itotal_ua vg_v
let kelvin = v(temperature) + 273.15
let thermal_voltage = 1.380649e-23*kelvin/1.602176634e-19
let four_kt = 4*1.380649e-23*kelvin
set noise_four_kt = "$&four_kt"

* Noise efficiency from the OTA's en
if $ota_en > 0
  let nef = 1e-9*$ota_en*sqrt(itotal/(thermal_voltage*four_kt))
  print nef
else
  echo "noise: no en_nv, so no nef"
end

* Hold the feedback copy at the block's levels
let level = v(inp)
alter vhold_inp dc = level
let level = v(inn)
alter vhold_inn dc = level
let level = v(outp)
alter vhold_outp dc = level
let level = v(outn)
alter vhold_outn dc = level
let level = v(xdut.vg)
alter vhold_gate dc = level

* Weight each half by the block's transfer from a current into its input
alter fsigp gain = 1
ac lin 1 20k 20k
let transfer = abs(v(outp) - v(outn))/abs(i(vsig_return))
set noise_transfer_p = "$&transfer"
let moved = abs(mean(real(v(search_vg))) - $search_best_vg) + abs(mean(real(v(search_level_outp))) - $search_best_outp) + abs(mean(real(v(search_level_outn))) - $search_best_outn)
set noise_moved = "$&moved"
alter hfbp gain = transfer
alter fsigp gain = 0
alter fsign gain = 1
ac lin 1 20k 20k
let transfer = abs(v(outp) - v(outn))/abs(i(vsig_return))
set noise_transfer_n = "$&transfer"
let moved = abs(mean(real(v(search_vg))) - $search_best_vg) + abs(mean(real(v(search_level_outp))) - $search_best_outp) + abs(mean(real(v(search_level_outn))) - $search_best_outn)
if $noise_moved > moved
  let moved = $noise_moved
end
set noise_moved = "$&moved"
alter hfbn gain = transfer

* Take each half's Re(Y11) at 20 kHz, its output end and the other half held at AC ground
* The kit's model gives a pseudo-resistor at zero drain-source voltage too little thermal noise,
* so its noise is 4kT Re(Y11), the fluctuation-dissipation figure of any passive network.
ac lin 1 20k 20k
let conductance_p = -real(i(vhold_inp))
set noise_conductance_p = "$&conductance_p"
let moved = abs(mean(real(v(search_vg))) - $search_best_vg) + abs(mean(real(v(search_level_outp))) - $search_best_outp) + abs(mean(real(v(search_level_outn))) - $search_best_outn)
if $noise_moved > moved
  let moved = $noise_moved
end
set noise_moved = "$&moved"
alter vhold_inp acmag = 0
alter vhold_inn acmag = 1
ac lin 1 20k 20k
let conductance_n = -real(i(vhold_inn))
set noise_conductance_n = "$&conductance_n"
let moved = abs(mean(real(v(search_vg))) - $search_best_vg) + abs(mean(real(v(search_level_outp))) - $search_best_outp) + abs(mean(real(v(search_level_outn))) - $search_best_outn)
if $noise_moved > moved
  let moved = $noise_moved
end

* Judge the feedback path only at the search's operating point
* ngspice's noise analyses give no node levels, so they are taken at the point that these analyses read.
if moved > 1e-3
  echo "noise: an analysis of the feedback path solved vg and the outputs $&moved V off the search's point"
  quit
end
alter vhold_inn acmag = 0
alter vhold_inp acmag = 1
echo "noise: Re(Y11) at 20 kHz half p $noise_conductance_p S half n $noise_conductance_n S"
let fb_output = sqrt($noise_four_kt*($noise_conductance_p*$noise_transfer_p^2 + $noise_conductance_n*$noise_transfer_n^2))
set noise_fb_output = "$&fb_output"
let en_fb_nv = 1e9*fb_output*25e-15/600e-15
print en_fb_nv

* Take the model's share of the same halves, for comparison and to remove it from the total
noise v(fb_noise_p,fb_noise_n) vhold_inp lin 1 20k 20k
let en_fb_model_nv = 1e9*onoise_spectrum*25e-15/600e-15
set noise_model_output = "$&onoise_spectrum"
print en_fb_model_nv

* Whole block, both inputs driven against each other
* The model's share of the pseudo-resistors is replaced by 4kT Re(Y11).
alter fsigp gain = 1
alter fsign gain = -1
noise v(outp,outn) vsig lin 1 20k 20k
let model_nv = 1e9*onoise_spectrum*25e-15/600e-15
print model_nv
let rest = onoise_spectrum^2 - $noise_model_output^2
if rest < 0
  echo "noise: the model's share of the pseudo-resistors exceeds the block's whole output noise"
  quit
end
let output = sqrt(rest + $noise_fb_output^2)
let total_nv = 1e9*output*25e-15/600e-15
let bmin_ut = output*sqrt(pi/2*50)*25e-15/(1.5*0.67e-18)
print total_nv bmin_ut
.endc
.end
