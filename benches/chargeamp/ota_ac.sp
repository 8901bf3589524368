chargeamp_ota open-loop gain and loop phase margin

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.3
iba vss ibias_a 0.5u
ibb vss ibias_b 0.5u

* Open loop: DC held through the inductors, inputs held by the large capacitors
* The inductors must stay far above the output resistance at 10 Hz, or they load the gain figure.
xa vdd vss ina_p ina_n outa_p outa_n vcm ibias_a pb_a chargeamp_ota
vin sig 0 dc 0 ac 1
cbp sig ina_p 1
cbn 0 ina_n 1
lfp outa_n ina_p 1e12
lfn outa_p ina_n 1e12
clap outa_p vss 2p
clan outa_n vss 2p

* Closed loop with the plan's feedback: Cf = 25 fF, CM = 600 fF to the rotor, CL = 2 pF
xb vdd vss inb_p inb_n outb_p outb_n vcm ibias_b pb_b chargeamp_ota
vip outb_p fbp dc 0 ac 0.5
vim outb_n fbn dc 0 ac -0.5
cfp inb_p fbn 25f
cfn inb_n fbp 25f
rfp inb_p fbn 10g
rfn inb_n fbp 10g
cmp inb_p rotor 600f
cmn inb_n rotor 600f
vrot rotor 0 2.8
clbp outb_p vss 2p
clbn outb_n vss 2p

.nodeset v(ina_p)=1.3 v(ina_n)=1.3 v(outa_p)=1.3 v(outa_n)=1.3 v(inb_p)=1.3 v(inb_n)=1.3 v(outb_p)=1.3 v(outb_n)=1.3
.nodeset v(xa.d1p)=0.75 v(xa.d1n)=0.75 v(xa.tail)=2.25 v(xb.d1p)=0.75 v(xb.d1n)=0.75 v(xb.tail)=2.25

.control
op
let ota_vocm_mv = 1000*((v(outa_p)+v(outa_n))/2-v(vcm))
let ota_idd_ua = -1e6*i(vdd)/2
print ota_vocm_mv ota_idd_ua

ac dec 40 10 100meg

* Open-loop gain and unity-gain frequency with 2 pF
let aol = v(outa_p,outa_n)/v(ina_p,ina_n)
let aol_db = db(aol)
meas ac ota_a0_db find aol_db at=10
meas ac aol_ugf when aol_db=0
let ota_ugf_khz = aol_ugf/1000
print ota_ugf_khz

* Loop gain by voltage injection at the outputs
let loop = -v(outb_p,outb_n)/v(fbp,fbn)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac loop_ugf when loop_db=0
meas ac loop_phase find loop_ph when loop_db=0
let ota_loop_ugf_khz = loop_ugf/1000
let ota_loop_pm_deg = 180+loop_phase
print ota_loop_ugf_khz ota_loop_pm_deg
.endc
.end
