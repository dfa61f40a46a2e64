* stand-in for the termination cell: 22 ohm in series with 400 pF, worst at the low end of the band, beside
* 1 kohm and a current of 10 mS times VGB from OUT to VSS, with VC tied to OUT and VG to VGB
.subckt termination OUT VC VGB VB REPD REPS VSS
rload OUT mid 22
cload mid VSS 400p
rdc OUT VSS 1k
gma1 OUT VSS VGB VSS 10m
rvc OUT VC 1m
rvg VGB VG 1k
.ends termination
