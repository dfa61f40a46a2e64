* Stand-in for output_stage with currents set by ideal sources, for the dc bench's hand calculation.
* OUTB sinks 1.05 Imod with INN high, OUT sinks 12 mA plus Imod with INP high, VDD feeds 5 mA, and the
* devices that the bench probes are diodes on known currents.
.subckt output_stage OUT OUTB INP INN IMSET RREF VIHREF VDD VSS
vvihref VIHREF VSS 1.2
rimset IMSET VSS 1k
bdummy OUTB VSS i = 1.05*{imod_ma}*1m*(v(INN) > v(INP) ? 1 : 0)
bout OUT VSS i = 12m + {imod_ma}*1m*(v(INP) > v(INN) ? 1 : 0)
ivdd VDD VSS 5m
xterm REPD REPS VSS term_stub
xpair VSS pair_stub
xsink VSS sink_stub
vrepd REPD VSS 1.2
* nets that the bench sets its first guesses on
rvg VG VSS 1k
rvb VB VSS 1k
rservo SERVO VSS 1k
rpb PB VSS 1k
vreps REPS VSS 0.05
.ends output_stage

.subckt term_stub REPD REPS VSS
vmid MID VSS 0.06
ima1 VSS DMA1 10m
xma1 DMA1 DMA1 MID VSS sky130_fd_pr__nfet_01v8 L=0.18 W=160 nf=50
imr1 VSS DMR1 0.4m
xmr1 DMR1 DMR1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=6.4 nf=2
.ends term_stub

.subckt pair_stub VSS
isa VSS DSA 1m
xmsa DSA DSA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10
isb VSS DSB 1m
xmsb DSB DSB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10
it VSS DT 1m
xmt DT DT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10
.ends pair_stub

.subckt sink_stub VSS
iv1 VSS DV1 30u
xmsv1 DV1 DV1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
ist VSS DST 100u
xmst DST DST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
.ends sink_stub
