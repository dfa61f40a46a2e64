* stand-in for the termination cell whose VG is held by a source, so the servo hold cannot move it
.subckt termination OUT VG VB REPG REPD REPS VSS
rload OUT VSS 20
vgate VG VSS 0.3
greplica REPD VSS REPG VSS 1m
.ends termination
