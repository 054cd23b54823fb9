* A block that calls a model library itself: the bench refuses it, since signoff
* supplies the models.
.lib /nowhere/sky130.lib.spice tt
.subckt tektrs_rf p1 p2 p3 g1 g2 vdnw t0 t1 t2 vss params: rsub=200
.ends tektrs_rf
