* stand-in for the termination cell: 22 ohm in series with 400 pF, worst at the low end of the band
.subckt termination OUT VG VB REPG REPD VSS
rload OUT mid 22
cload mid VSS 400p
rgate VG VSS 1k
greplica REPD VSS REPG VSS 1m
.ends termination
