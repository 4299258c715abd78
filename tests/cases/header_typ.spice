* tt
.lib cornerCAP.lib cap_typ
