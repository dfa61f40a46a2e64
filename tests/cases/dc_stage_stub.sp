* Stand-in for output_stage with currents set by ideal sources, for the dc bench's hand calculation.
* OUTB sinks 1.05 Imod with INN high, OUT sinks 12 mA plus Imod with INP high, VDD feeds 5 mA, and the
* devices that the bench probes sit on known voltages or currents.
.subckt output_stage OUT OUTB INP INN IMSET RREF VIHREF VDD VSS
vvihref VIHREF VSS 1.2
rimset IMSET VSS 1k
bdummy OUTB VSS i = 1.05*{imod_ma}*1m*(v(INN) > v(INP) ? 1 : 0)
bout OUT VSS i = 12m + {imod_ma}*1m*(v(INP) > v(INN) ? 1 : 0)
ivdd VDD VSS 5m
xterm REPD REPS VSS term_stub
xpair VSS pair_stub
vrepd REPD VSS 1.2
* nets that the bench sets its first guesses on
vvc VC VSS 0.7
vvgb VGB VSS 1.1
rvb VB VSS 1k
rpb PB VSS 1k
vreps REPS VSS 0.05
vcal CAL VSS 0.045
.ends output_stage

.subckt term_stub REPD REPS VSS
vmid MID VSS 0.06
ima1 VSS DMA1 10m
xma1 DMA1 DMA1 MID VSS sky130_fd_pr__nfet_01v8 L=0.18 W=160 nf=50
imr1 VSS DMR1 0.4m
xmr1 DMR1 DMR1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=6.4 nf=2
.ends term_stub

.subckt pair_stub VSS
* Both switches and the tail are one device on one gate voltage, so they share one vdsat, and each
* drain sits at its own source: switch A 0.60 V, switch B 0.35 V, the tail 0.45 V.
vgate G VSS 0.9
vda DSA VSS 0.60
xmsa DSA G VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
vdb DSB VSS 0.35
xmsb DSB G VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
vdt DT VSS 0.45
xmt DT G VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
.ends pair_stub
