# A specification whose rows are one table in place of a list

[spec]
name = "input_noise"
figure = "noise.en_nv"
max = 25
unit = "nV/rtHz"
