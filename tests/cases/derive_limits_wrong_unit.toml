# A specification whose noise row is in the wrong unit

[[spec]]
name = "input_noise"
figure = "noise.en_nv"
max = 25
unit = "uV/rtHz"
