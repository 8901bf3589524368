# The thesis case with its limits key misspelt

limit = "derive_limits_wide.toml"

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
cpar = "0 fF"
swing = "1.5 V"
corner_ratio = 10
loop_ratio = 10
feedback_resistors = 1
temperature = "27 C"
