deck that prints no en_nv

vsrc a 0 1
rload a 0 1k

.control
op
let gain_db = 20
print gain_db
.endc
.end
