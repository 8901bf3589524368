# Design inputs for a synthetic table at 27 C, with the source below the body

[sensor]
cm = "600 fF"
sensitivity = "0.67 aF/uT"
vbias = "1.5 V"
f0 = "20 kHz"
full_scale = "2.4 mT"

[system]
bmin = "0.1 uT"
bandwidth = "50 Hz"

[stage]
cf = "25 fF"
cc = "1 pF"
cpar = "67.8 fF"
swing = "2 V"
corner_ratio = 40
loop_ratio = 10
feedback_resistors = 2
temperature = "27 C"

[input_pair]
device = "nfet_synthetic"
corner = "tt"
l = "1 um"
id_w = "30 nA/um"
vds = "1 V"
vsb = "-0.1 V"
