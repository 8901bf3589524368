# The thesis case cut inside a string

[sensor]
cm = "600 fF"
sensitivity = "0.67 aF/uT"
vbias = "1.5 V"
f0 = "20 kHz"
full_scale = "2.4 mT"

[system]
bmin = "0.1 uT
