* Stand-in for the servo amplifier and the constant-gm bias on the servo bench: OUT is half of VDD plus a
* gain times the input difference, the gain high only while INP lies between cm_low and cm_high, and VDD
* feeds a fixed 7 uA.
.subckt servo_amp INP INN OUT PB VDD VSS
bout OUT VSS v = {vdd/2} + (v(INP) >= {cm_low} && v(INP) < {cm_high} ? {gain_high} : 100)*(v(INP) - v(INN))
ivdd VDD VSS 7u
rpb PB VSS 1meg
* the nodes that the bench guesses at
rtail TAIL VSS 1k
rfirst FIRST VSS 1k
rdiode DIODE VSS 1k
.ends servo_amp

.subckt constant_gm VDD VDDH VB PB REPD RREF VSS
rvb VB VSS 1k
rpb PB VSS 1k
.ends constant_gm

.subckt output_stage OUT VSS
rout OUT VSS 1k
.ends output_stage
