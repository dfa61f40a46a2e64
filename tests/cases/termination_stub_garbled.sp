* stand-in for the termination cell with its load resistor's value left out
.subckt termination OUT VG VB REPG REPD REPS VSS
rload OUT VSS
rgate VG VSS 1k
greplica REPD VSS REPG VSS 1m
.ends termination
