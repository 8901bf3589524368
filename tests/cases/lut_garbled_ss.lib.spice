* Model library whose tt section reads the kit's and whose ss section is garbled
.lib tt
.lib "{library}" tt
.endl tt

.lib ss
.model garbled nmos level = = 54
.endl ss
