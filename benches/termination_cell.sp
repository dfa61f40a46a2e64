* termination cell: impedance and return loss with ideal bias stand-ins
.include ../build/sky130/termination.spice
.include ../build/sky130/termination_params.spice
.include lib/package.sp
.include lib/bias_tee.sp

.param sink_ma=0

* device under test
xdut out vg vb repg repd 0 termination

* Ma2 gate: ideal Rds regulator standing in for the constant-gm bias
* A copy of the replica's Ma2 carries the replica current, and the gate moves
* until its drain sits at that current times r x Rds, so Ma2 holds Rds at every corner.
ical 0 cal {ma1_current/replica_ratio}
xmcal cal vb 0 0 sky130_fd_pr__nfet_01v8 l={ma2_l} w={replica_w} nf={replica_nf}
vtarget target 0 {ma1_current*rds}
evb vb 0 cal target 1e5

* replica: drain follows the low-passed OUT, gate from an ideal loop that holds 1/r of the Ma1 current
eout outcopy 0 out 0 1
rout outcopy outmean 1meg
cout outmean 0 1u
erepd repd_feed 0 outmean 0 1
vrepd repd_feed repd 0
bloop 0 loop i={ma1_current/replica_ratio}-i(vrepd)
rloop loop 0 1e7
cloop loop 0 1u
erepg repg 0 loop 0 1

* servo stand-in: sinks or sources at VG to hold it at the replica gate, far below 10 MHz
bservo error 0 v=100*(v(vg)-v(repg))
rservo error servo 1meg
cservo servo 0 1u
gservo vg 0 servo 0 1

* switch stand-in, drawing the modulation current in the on state
isink out 0 {sink_ma*1m}

* package, laser DC and a 50 ohm port at the package plane
xpackage pkg out package
xtee pkg port bias_tee
vport source 0 dc 0 ac 1
rport source port 50

.nodeset v(vb)=1.1 v(loop)=1.05 v(repg)=1.05 v(vg)=1.05

.control
op
let out_v = v(out)
let vg_v = v(vg)
let vb_v = v(vb)
let rg_ma = 1000*v(servo)
print out_v vg_v vb_v rg_ma
ac dec 50 10meg 2.5g

* reflection against 50 ohm, renormalised to 25 ohm
let s11 = 2*v(port) - 1
let rho = (25 - 50)/(25 + 50)
let gamma = (s11 - rho)/(1 - rho*s11)
let rl = -db(gamma)
let zout = mag(50*(1 + s11)/(1 - s11))
meas ac zout_100m_ohm find zout at=100meg
meas ac rl_min_db min rl from=10meg to=2.5g
.endc
.end
