# A specification whose limit is written as text

[[spec]]
name = "input_noise"
figure = "noise.en_nv"
max = "25"
unit = "nV/rtHz"
