* Stand-in for output_stage with currents set by ideal sources, for the dc bench's hand calculation.
* OUTB sinks 1.05 Imod with INN high, OUT sinks 12 mA plus Imod with INP high, VDD feeds 5 mA, VDDH
* 1 mA, and the devices that the bench probes sit on known voltages or currents.
.subckt output_stage OUT OUTB INP INN IMSET RREF VIHREF VDD VDDH VSS
vvihref VIHREF VSS 1.2
rimset IMSET VSS 1k
bdummy OUTB VSS i = 1.05*{imod_ma}*1m*(v(INN) > v(INP) ? 1 : 0)
bout OUT VSS i = 12m + {imod_ma}*1m*(v(INP) > v(INN) ? 1 : 0)
ivdd VDD VSS 5m
ivddh VDDH VSS 1m
xterm REPD REPS VSS term_stub
xpair INP INN VSS pair_stub
xbias VDD VDDH VSS bias_stub
xdriver VSS driver_stub
xservo VSS servo_stub
brepd REPD VSS v = 1.2 + 0.8*(v(INP) > v(INN) ? 1 : 0)
* OUTF, which the bench holds by name
routf OUTF VSS 100k
* nets that the bench reads, and where it sets its first guesses
vvc VC VSS 0.7
vvgb VGB VSS 1.1
rvb VB VSS 1k
rpb PB VSS 1k
vreps REPS VSS 0.05
rrepdiv REPDIV VSS 1k
rimf IMF VSS 1k
.ends output_stage

.subckt term_stub REPD REPS VSS
vmid MID VSS 0.06
vvg VG VSS 1.1
ima1 VSS DMA1 10m
xma1 DMA1 DMA1 MID VSS sky130_fd_pr__nfet_01v8 L=0.18 W=160 nf=50
imr1 VSS DMR1 0.4m
xmr1 DMR1 DMR1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=6.4 nf=2
.ends term_stub

.subckt pair_stub INP INN VSS
* Both switches and the tail are one device on one gate voltage, so they share one vdsat, and each
* drain sits at its own source: switch A 0.60 V, switch B 0.35 V, the tail 0.45 V. Switch A's gate
* falls to 0.5 V with INP low, so that it carries its current with switch A on only.
vgate G VSS 0.9
bga GA VSS v = v(INP) > v(INN) ? 0.9 : 0.5
vda DSA VSS 0.60
xmsa DSA GA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
vdb DSB VSS 0.35
xmsb DSB G VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
vdt TAIL VSS 0.45
xmt TAIL G VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
.ends pair_stub

.subckt bias_stub VDD VDDH VSS
* MP2 carries 100 uA; the thick mirror's output sits 1.5 V under its source with its gate 1.5 V under
* it. Both run from supplies of their own so that VDD and VDDH carry only the sources above.
vsp SP VSS 1.8
imp2 PB VSS 100u
xmp2 PB PB SP SP sky130_fd_pr__pfet_01v8 L=0.5 W=72 nf=24
vfc FC VSS 0.8
rfh FH VSS 1k
rnb NB VSS 1k
vsh SH VSS {laser_supply}
vgh GH VSS {laser_supply - 1.5}
vdh DH VSS {laser_supply - 1.5}
xmph2 DH GH SH SH sky130_fd_pr__pfet_g5v0d10v5 L=2 W=50 nf=10
.ends bias_stub

.subckt driver_stub VSS
* the side on VC: its drain 0.5 V over its source, on the same gate as the pair stub's
vg G VSS 0.9
vd D VSS 0.5
xma D G VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
vtail TAIL VSS 0.0
.ends driver_stub

.subckt servo_stub VSS
* the nodes that the bench guesses at
rtail TAIL VSS 1k
rfirst FIRST VSS 1k
rdiode DIODE VSS 1k
.ends servo_stub
