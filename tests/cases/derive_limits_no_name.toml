# A specification with a row that has no name

[[spec]]
figure = "noise.en_nv"
max = 25
unit = "nV/rtHz"
