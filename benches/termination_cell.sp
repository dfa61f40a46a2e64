* termination cell: impedance, return loss and AC share with ideal stand-ins for the rest of the stage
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

.csparam imod={imod_ma*1m}
.csparam own_sink={sink_ma*1m}
.csparam z0={z0}
.csparam kfac={kfac}
.csparam ma1_current={ma1_current}
.csparam port_ohm={port_ohm}
.csparam loaded_out={loaded_out}
.csparam loaded_vc={loaded_vc}

* device under test, its VSS through a meter for Ma1's current
xdut out vc vgb vb repd reps vss_dut termination
vvss vss_dut 0 0

* Ma2 gate: ideal Rds regulator standing in for the constant-gm bias
* A copy of the replica's Ma2 carries the replica current, and the gate moves
* until its drain sits at that current times r x Rds, so Ma2 holds Rds at every corner.
ical 0 cal {ma1_current/replica_ratio}
xmcal cal vb 0 0 sky130_fd_pr__nfet_01v8 l={ma2_l} w={replica_w} nf={replica_nf}
vtarget target 0 {ma1_current*rds}
evb vb 0 cal target 1e5

* servo stand-in: VGB from a source that the search below sets, and the replica drain
* held at the mean OUT level
vvgb vgb 0 1.1
vrepd repd 0 1.3

* bias-driver stand-in: Imod/k out of VC with the switch off, k following Rg
* A bench copy of Rg gives Rg at the corner, and k = kfac (1 + Rg/Z0) there.
ibias vc 0 0
xrgcopy rgsense 0 0 rg_copy
vrgsense rgsense 0 1

* switch stand-in
isink out 0 0

* package, laser DC and a 50 ohm port at the package plane, and a meter of the current into OUT
xpackage pkg pad package
vpad pad out 0
xtee pkg port bias_tee
vport source 0 dc 0 ac 1
rport source port {port_ohm}

* capacitance of the loaded variant, zero until the control block sets it
cout_added out 0 0
cvc_added vc 0 0

.nodeset v(vb)=0.9 v(vgb)=1.1

.control
* values kept across analyses
setplot const
let rho = (z0 - port_ohm)/(z0 + port_ohm)
let rg_ohm = 0
let k = 0
let vgb_level = 1.1
let vgb_last = 1.1
let error = 0
let error_last = 0
let repd_level = 1.3
let pass = 0
let held = 0
let state = 0
let outs = vector(2)
let ma1 = vector(2)
let vcs = vector(2)
let sinks = vector(2)
let sinks[0] = 0
let sinks[1] = imod

* Rg at this corner, and k from it
op
let const.rg_ohm = -1/i(vrgsense)
let const.k = kfac*(1 + rg_ohm/z0)

* VGB search. Cc is open at DC, so VG sits at VGB in both states, and the
* servo holds the mean of Ma1's current over the two states at its design
* value, with the replica drain at the mean of the two OUT levels. The first
* step takes 50 mS for Ma1's gm; secant steps follow, at most a fixed count.
repeat 12
  if held = 0
    let const.state = 0
    while state < 2
      alter isink dc = sinks[state]
      alter ibias dc = (imod - sinks[state])/k
      alter vvgb dc = vgb_level
      alter vrepd dc = repd_level
      op
      let const.outs[state] = v(out)
      let const.vcs[state] = v(vc)
      let const.ma1[state] = i(vvss) + i(vrepd)
      let const.state = state + 1
    end
    setplot const
    let error = mean(ma1) - ma1_current
    if abs(error) < 1e-6 & abs(mean(outs) - repd_level) < 1e-3
      let held = 1
    else
      if pass = 0 | error = error_last
        let step = -error/0.05
      else
        let step = -error*(vgb_level - vgb_last)/(error - error_last)
      end
      let vgb_last = vgb_level
      let error_last = error
      let vgb_level = vgb_level + step
      let repd_level = mean(outs)
      let pass = pass + 1
    end
  end
end

if held = 0
  echo "termination_cell: VGB search left $&error A of Ma1 error"
else
  * figures of the held pair of states
  let vgb_v = vgb_level
  let ma1_high_ma = 1000*ma1[0]
  let ma1_step_pct = 100*(ma1[0] - ma1[1])/ma1[0]
  print rg_ohm k vgb_v ma1_high_ma ma1_step_pct

  * the run's own state
  alter isink dc = own_sink
  alter ibias dc = (imod - own_sink)/k
  op
  let out_v = v(out)
  let vc_v = v(vc)
  let vg_v = v(xdut.vg)
  let vb_v = v(vb)
  print out_v vc_v vg_v vb_v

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

  * the bottom of the band, where the coupling of VG through Cc fades
  ac dec 50 10k 100meg
  let zdie = mag(v(out)/i(vpad))
  meas ac zout_1m_ohm find zdie at=1meg
  let zout_30_hz = vecmax(real(frequency)*(zdie gt 30))
  print zout_30_hz

  * the same with the loaded variant's capacitors
  alter cout_added loaded_out
  alter cvc_added loaded_vc
  ac dec 50 10meg 2.5g
  let s11 = 2*v(port) - 1
  let rl_loaded = -db((s11 - rho)/(1 - rho*s11))
  meas ac rl_loaded_min_db min rl_loaded from=10meg to=2.5g
  alter cout_added 0
  alter cvc_added 0

  * AC share: the switch and bias-driver stand-ins driven in anti-phase, the
  * port a Z0 load, and Ma1's own current against the switched one
  alter @vport[acmag] = 0
  alter rport z0
  alter @isink[acmag] = 1
  alter @ibias[acmag] = 1/k
  alter @ibias[acphase] = 180
  ac lin 1 100meg 100meg
  let share_ac_pct = 100*mag(i(vport))
  let ma1_ac_pct = 100*mag(i(vvss))
  print share_ac_pct ma1_ac_pct
end
.endc
.end
