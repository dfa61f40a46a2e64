* stand-in for the termination cell: 20 ohm from OUT to VSS behind a 1 uF block, 1 kohm from OUT to VSS,
* a current of 10 mS times VGB from OUT to VSS, VC tied to OUT and VG to VGB
.subckt termination OUT VC VGB VB REPD REPS VSS
rload OUT block 20
cblock block VSS 1u
rdc OUT VSS 1k
gma1 OUT VSS VGB VSS 10m
rvc OUT VC 1m
rvg VGB VG 1k
.ends termination
