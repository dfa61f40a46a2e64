* stand-in for the termination cell with its load resistor's value left out
.subckt termination OUT VC VGB VB REPD REPS VSS
rload OUT VSS
rdc OUT VSS 1k
gma1 OUT VSS VGB VSS 10m
rvc OUT VC 1m
rvg VGB VG 1k
.ends termination
