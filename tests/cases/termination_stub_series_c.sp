* stand-in for the termination cell: 22 ohm in series with 400 pF, worst at the low end of the band, and 150 fF at VG
.subckt termination OUT VG VB REPG REPD REPS VSS
rload OUT mid 22
cload mid VSS 400p
rgate VG VSS 1k
cgate VG VSS 150f
greplica REPD VSS REPG VSS 1m
.ends termination
