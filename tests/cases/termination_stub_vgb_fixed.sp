* stand-in for the termination cell whose current does not follow VGB, so the VGB search cannot set it
.subckt termination OUT VC VGB VB REPD REPS VSS
rload OUT VSS 20
rvc OUT VC 1m
rvg VGB VG 1k
.ends termination
