# A specification with one row for each figure that derive predicts

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "input_noise"
figure = "noise.en_nv"
max = 25
unit = "nV/rtHz"

[[spec]]
name = "supply_current"
figure = "op.itotal_ua"
max = 15
unit = "uA"

[[spec]]
name = "feedback_noise"
figure = "noise.en_fb_nv"
max = 30
unit = "nV/rtHz"

[[spec]]
name = "hp_window"
figure = "hp.corner_hz"
min = 500
max = 2000
unit = "Hz"

[[spec]]
name = "bmin"
figure = "noise.bmin_ut"
max = 0.1
unit = "uT"
stretch = true

[[spec]]
name = "input_noise_mc"
figure = "noise.en_nv"
max = 25
unit = "nV/rtHz"
samples = 20
