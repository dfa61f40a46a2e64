* termination cell: impedance, return loss and delivered share with ideal stand-ins for the rest of the stage
.include ../build/sky130/termination.spice
.include ../build/sky130/termination_params.spice
.include lib/package.sp
.include lib/laser.sp
.include lib/bias_tee.sp

* static data state: current of the switch stand-in, 0 or imod_ma
.param sink_ma=0
.param imod_ma=40
.param laser_supply=3.3
.param port_ohm=50

* bench variants standing in for the switch drains at OUT and the Vg drains of the stage
.param out_added=0.5p
.param vg_added=0.1p

.csparam imod={imod_ma*1m}
.csparam own_sink={sink_ma*1m}
.csparam z0={z0}
.csparam ma1_current={ma1_current}
.csparam port_ohm={port_ohm}
.csparam out_added={out_added}
.csparam vg_added={vg_added}

* device under test, its VSS through a meter for Ma1's current
xdut out vg vb repg repd reps vss_dut termination
vvss vss_dut 0 0

* Ma2 gate: ideal Rds regulator standing in for the constant-gm bias
* A copy of the replica's Ma2 carries the replica current, and the gate moves
* until its drain sits at that current times r x Rds, so Ma2 holds Rds at every corner.
ical 0 cal {ma1_current/replica_ratio}
xmcal cal vb 0 0 sky130_fd_pr__nfet_01v8 l={ma2_l} w={replica_w} nf={replica_nf}
vtarget target 0 {ma1_current*rds}
evb vb 0 cal target 1e5

* replica: drain held at the mean OUT level, gate from an ideal loop that holds 1/r of the Ma1 current
vrepd repd 0 1.3
bloop 0 loop i={ma1_current/replica_ratio}+i(vrepd)
rloop loop 0 1e7
cloop loop 0 1u
erepg repg 0 loop 0 1

* servo stand-in: a current into VG, held at the value that the search below finds
iservo 0 vg 0

* bias-driver stand-in: Imod/k out of VG with the switch off, k following Rg
* A bench copy of Rg gives Rg at the corner, so k = 1 + Rg/Z0 there.
ibias vg 0 0
xrgcopy rgsense 0 0 rg_copy
vrgsense rgsense 0 1

* switch stand-in
isink out 0 {sink_ma*1m}

* package, laser DC and a 50 ohm port at the package plane, and a meter of the current into OUT
xpackage pkg pad package
vpad pad out 0
xtee pkg port bias_tee
vport source 0 dc 0 ac 1
rport source port {port_ohm}

* added capacitance of the loaded variant, zero until the control block sets it
cout_added out 0 0
cvg_added vg 0 0

* Vg hold and an AC short at OUT for the cost figures, open until the control block closes them
vvg_hold vg_hold 0 1.1
rvg_hold vg_hold vg 1e15
cout_short out out_short 1
rout_short out_short 0 1e15

.nodeset v(vb)=0.9 v(loop)=1.0 v(repg)=1.0 v(vg)=1.0

.control
* values kept across analyses
setplot const
let rho = (z0 - port_ohm)/(z0 + port_ohm)
let rg_ohm = 0
let k = 0
let hold = 0
let hold_last = 0
let step = 0
let error = 0
let error_last = 0
let repd_level = 1.3
let pass = 0
let held = 0
let state = 0
let errors = vector(2)
let outs = vector(2)
let vgs = vector(2)
let lasers = vector(2)
let ma1 = vector(2)
let sinks = vector(2)
let sinks[0] = 0
let sinks[1] = imod

* Rg at this corner, and first guesses at the mean OUT level and the hold,
* with Vg at the replica gate
op
let const.rg_ohm = -1/i(vrgsense)
let const.k = 1 + rg_ohm/z0
let const.repd_level = (v(xtee.supply) - z0*(ma1_current + imod/2) + z0*v(repg)/rg_ohm)/(1 + z0/rg_ohm)
let const.hold = imod/(2*k) - (repd_level - v(repg))/rg_ohm

* Hold search. The servo only holds the mean of Vg under data, so its current is
* the one at which Vg less the replica gate, averaged over the two data states,
* is zero, with the replica drain at the mean of the two OUT levels. The first
* step, and any step after one that left the error unchanged, takes Vg to move
* by Rg/2 per ampere of hold, as it does when the cell shows Z0. Secant steps
* follow, at most a fixed count of them. Below about 50 uV the operating points
* themselves scatter, so the search stops at 0.1 mV.
repeat 12
  if held = 0
    let const.state = 0
    while state < 2
      alter isink dc = sinks[state]
      alter ibias dc = (imod - sinks[state])/k
      alter iservo dc = hold
      alter vrepd dc = repd_level
      op
      let const.errors[state] = v(vg) - v(repg)
      let const.outs[state] = v(out)
      let const.vgs[state] = v(vg)
      let const.lasers[state] = -i(v.xtee.vlaser)
      let const.state = state + 1
    end
    setplot const
    let error = mean(errors)
    if abs(error) < 1e-4 & abs(mean(outs) - repd_level) < 1e-3
      let held = 1
    else
      if pass = 0 | error = error_last
        let step = -2*error/rg_ohm
      else
        let step = -error*(hold - hold_last)/(error - error_last)
      end
      let hold_last = hold
      let error_last = error
      let hold = hold + step
      let repd_level = mean(outs)
      let pass = pass + 1
    end
  end
end

if held = 0
  echo "termination_cell: hold search left $&error V of servo error"
else
  * figures of the held pair of states
  let hold_ma = 1000*hold
  let vg_level = mean(vgs)
  let share_pct = 100*(lasers[1] - lasers[0])/imod
  print rg_ohm k hold_ma share_pct

  * the run's own state
  alter isink dc = own_sink
  alter ibias dc = (imod - own_sink)/k
  alter iservo dc = hold
  alter vrepd dc = repd_level
  op
  let out_v = v(out)
  let vg_v = v(vg)
  let vb_v = v(vb)
  let repg_v = v(repg)
  print out_v vg_v vb_v repg_v

  * reflection against the port, renormalised to Z0
  ac dec 50 10meg 2.5g
  let s11 = 2*v(port) - 1
  let rl = -db((s11 - rho)/(1 - rho*s11))
  let zout = mag(port_ohm*(1 + s11)/(1 - s11))
  meas ac zout_100m_ohm find zout at=100meg
  meas ac rl_min_db min rl from=10meg to=2.5g
  let rl_min_hz = vecmax(real(frequency)*(rl le vecmin(rl)))
  print rl_min_hz

  * the cell's own impedance at OUT, inside the bond wire and pin
  let zdie = mag(v(out)/i(vpad))
  meas ac zin_100m_ohm find zdie at=100meg
  let zin_2g5_ohm = zdie[length(zdie) - 1]
  print zin_2g5_ohm

  * the same with the loaded variant's capacitors
  alter cout_added out_added
  alter cvg_added vg_added
  ac dec 50 10meg 2.5g
  let s11 = 2*v(port) - 1
  let rl_loaded = -db((s11 - rho)/(1 - rho*s11))
  meas ac rl_loaded_min_db min rl_loaded from=10meg to=2.5g
  alter cout_added 0
  alter cvg_added 0

  * Ma1's current in both states with Vg and the Ma2 gate held
  alter vvg_hold dc = vg_level
  alter rvg_hold 1m
  let const.state = 0
  while state < 2
    alter isink dc = sinks[state]
    alter ibias dc = (imod - sinks[state])/k
    op
    let const.ma1[state] = i(vvss) + i(vrepd)
    let const.state = state + 1
  end
  setplot const
  let ma1_high_ma = 1000*ma1[0]
  let ma1_step_pct = 100*(ma1[0] - ma1[1])/ma1[0]
  print ma1_high_ma ma1_step_pct

  * capacitance at VG with OUT shorted for AC, in the run's own state
  alter isink dc = own_sink
  alter ibias dc = (imod - own_sink)/k
  alter @vport[acmag] = 0
  alter @vvg_hold[acmag] = 1
  alter rout_short 1m
  ac lin 1 100meg 100meg
  let vg_cap_ff = -1e15*imag(i(vvg_hold))/(2*pi*100e6)
  print vg_cap_ff
end
.endc
.end
