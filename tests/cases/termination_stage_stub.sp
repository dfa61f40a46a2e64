* Stand-in for output_stage on the termination bench: OUT holds a resistor, and a conductance that
* the inputs switch puts a second across it with INP high only, so that the two states differ. The nets
* that the bench holds or guesses at are there, as on the dc bench's stand-in.
.subckt output_stage OUT OUTB INP INN IMSET RREF VIHREF VDD VDDH VSS
vvihref VIHREF VSS 1.2
rimset IMSET VSS 1k
rout OUT VSS {stub_ohm}
* ngspice's sp analysis left a switch element open here whatever its control, so a B source stands in
bextra OUT VSS i = v(OUT)*(v(INP) > v(INN) ? 1/{extra_ohm} : 0)
routb OUTB VSS 1k
routf OUTF VSS 100k
rrepd REPD VSS 1k
rrepdiv REPDIV VSS 1k
rimf IMF VSS 1k
vvc VC VSS 0.7
vvgb VGB VSS 1.1
rvb VB VSS 1k
rpb PB VSS 1k
rreps REPS VSS 1k
xbias VSS bias_stub
xservo VSS servo_stub
.ends output_stage

.subckt bias_stub VSS
rfh FH VSS 1k
rnb NB VSS 1k
rfc FC VSS 1k
.ends bias_stub

.subckt servo_stub VSS
rtail TAIL VSS 1k
rfirst FIRST VSS 1k
rdiode DIODE VSS 1k
.ends servo_stub
