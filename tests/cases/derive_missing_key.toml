# The thesis case without the sensor capacitance

[sensor]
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
# The section takes the swing as VDD/2, which it also takes as the bias
swing = "1.5 V"
corner_ratio = 10
loop_ratio = 10
# The section counts the noise of one feedback resistor
feedback_resistors = 1
temperature = "27 C"

[reference]
source = "the master's thesis, section 3.3"
tolerance = "10 %"
en = "18 nV/rtHz"
ibias = "5.5 uA"
i1 = "1.1 uA"
cf_max = "35 fF"
