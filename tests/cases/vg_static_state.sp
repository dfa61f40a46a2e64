* termination cell in one static data state, with VG held by a source, for the sizing's Vg range
.include ../../build/sky130/sim/termination.spice
.include ../../benches/lib/laser.sp
.include ../../benches/lib/bias_tee.sp
.include ../../benches/lib/package.sp

.param laser_supply=3.3
.param vg_level=1.1
.param sink_ma=0
.param bias_ma=0
.param ma1_current=12m
.param replica_ratio=25
.param rds=5
.param ma2_l=0.15
.param replica_w=20
.param replica_nf=2

xdut out vg vb repg repd reps vss_dut termination
vvss vss_dut 0 0

* Ma2 gate from the same ideal Rds regulator as the termination_cell bench
ical 0 cal {ma1_current/replica_ratio}
xmcal cal vb 0 0 sky130_fd_pr__nfet_01v8 l={ma2_l} w={replica_w} nf={replica_nf}
vtarget target 0 {ma1_current*rds}
evb vb 0 cal target 1e5

* replica drain at this state's OUT, its gate from a loop as in the bench
erepd repd 0 out 0 1
bloop 0 loop i={ma1_current/replica_ratio}+i(erepd)
rloop loop 0 1e7
erepg repg 0 loop 0 1

* VG held where the servo holds it, switch and bias-driver stand-ins
vvg vg_source 0 {vg_level}
vfeed vg_source vg 0
isink out 0 {sink_ma*1m}
ibias vg 0 {bias_ma*1m}
xpackage pkg out package
xtee pkg port bias_tee
rport port 0 50

.nodeset v(vb)=0.9 v(loop)=1.0 v(repg)=1.0

.control
op
let feed_ma = 1000*i(vfeed)
let out_v = v(out)
let ma1_ma = 1000*(i(vvss) + i(erepd))
print feed_ma out_v ma1_ma
.endc
.end
