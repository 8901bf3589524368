* No capacitor touches an input
.subckt x a b
C0 a b 1f
.ends x
