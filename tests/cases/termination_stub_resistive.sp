* stand-in for the termination cell: 20 ohm from OUT to VSS, and a linear replica for the bench's loops
.subckt termination OUT VG VB REPG REPD REPS VSS
rload OUT VSS 20
rgate VG VSS 1k
greplica REPD VSS REPG VSS 1m
.ends termination
