* termination: output impedance and return loss of the whole stage in both static data states
.include ../build/sky130/output_stage.spice
.include ../build/sky130/termination_params.spice
.include lib/package.sp
.include lib/laser.sp
.include lib/bias_tee.sp
.include lib/dummy.sp
.include lib/sources.sp

.param vdd=1.8
.param imod_ma=40
.param laser_supply=3.3
.param port_ohm=50

.csparam vdd_v={vdd}
.csparam outf_ratio={outf_ratio}
.csparam laser_v={laser_supply}
.csparam port_ohm={port_ohm}
.csparam z0={z0}

xstage out outb inp inn imset rref vihref vdd vddh 0 output_stage
vdd vdd 0 {vdd}
* the replica's feed runs from VDDH, tied to the laser supply
vddh vddh 0 {laser_supply}

* port 2 at the package plane, behind the bias tee that feeds the laser's DC, as a network analyser
* replaces the laser; the dummy load on OUTB from a supply of its own, IMSET and RREF as on the dc bench
xpackage pkg out package
xtee pkg p2 bias_tee
vp2 p2 0 dc 0 ac 1 portnum 2 z0={port_ohm}
vdummy dummy_supply 0 {vdd}
xdummy outb dummy_supply dummy
vimset imset_supply 0 {vdd}
ximset imset_supply imset imset_source
xrref rref 0 rref_load

* static data: sel = 1 puts INP at VIHREF (switch A on, OUT low), sel = 0 puts INN there. Port 1 is
* the bench's 50 ohm port at INP, AC-coupled beside the static level.
vsel sel 0 1
binp inp_level 0 v = v(vihref) - data_swing*(1 - v(sel))
linp inp_level inp 1m
cinp p1 inp 1u
vp1 p1 0 dc 0 ac 1 portnum 1 z0={port_ohm}
binn inn 0 v = v(vihref) - data_swing*v(sel)
.param data_swing=0.6

* Under data the filter holds OUTF at the divided mean of OUT's two levels, so the bench holds it
* there by name and finds the mean by iteration, as the dc bench does.
vhold xstage.outf 0 0.25

.include lib/stage_guesses.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
setplot const
let rho = (z0 - port_ohm)/(z0 + port_ohm)
let out_v = vector(2)
let rl_least = vector(2)
let rl_least_hz = vector(2)
let hold = outf_ratio*(laser_v - 2)
let moved = 1
let pass = 0
while pass < 8
  let state = 0
  while state < 2
    alter vsel dc = 1 - state
    alter vhold dc = hold
    op
    let const.out_v[state] = v(out)
    setplot const
    let state = state + 1
  end
  let next = outf_ratio*mean(out_v)
  let moved = abs(next - hold)
  let pass = pass + 1
  * the states are measured at the hold that the last pass ran, whose levels are known
  if moved < 1e-4
    break
  end
  let hold = next
end

* each state at the held OUTF: S22 against 50 ohm, renormalised to Z0 with port 1 left at 50 ohm. An
* operating point starts from the last solution, and after an sp analysis that is no operating point,
* so the off state, which follows the iteration's last, goes first.
let state = 1
while state >= 0
  alter vsel dc = 1 - state
  alter vhold dc = hold
  op
  let const.out_v[state] = v(out)
  let out_level_v = v(out)
  let vgb_v = v(xstage.vgb)
  print out_level_v vgb_v
  * An sp sweep by decades ends on the last point of its grid under the stop frequency, so the grid
  * starts where its 120th step lands on 2.5 GHz, and the point under 10 MHz is left out.
  sp dec 50 9.952679e6 2.5g
  let s22 = s_2_2
  let gamma = (s22 - rho)/(1 - rho*s22)
  let rl = -db(gamma) + 1000*(real(frequency) lt 9.99e6)
  let zout = mag(port_ohm*(1 + s22)/(1 - s22))
  meas sp zout_100m_ohm find zout at=100meg
  let const.rl_least[state] = vecmin(rl)
  let const.rl_least_hz[state] = vecmax(real(frequency)*(rl le vecmin(rl)))
  let rl_top_hz = real(frequency[length(frequency) - 1])
  * the two-port at 50 ohm, for the Touchstone view (reed_match.measure.touchstone)
  if state = 0
    wrdata sparams_on.txt s_1_1 s_2_1 s_1_2 s_2_2
  else
    wrdata sparams_off.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
  let rl_2g5_db = rl[length(rl) - 1]
  print rl_top_hz rl_2g5_db
  setplot const
  let state = state - 1
end

* OUTF against the divided mean of OUT's two levels, as held
let outf_v = hold
let outf_residual_mv = 1000*(hold - outf_ratio*mean(out_v))
print pass outf_v outf_residual_mv
if abs(outf_residual_mv) > 1
  echo error: OUTF did not settle within 1 mV of the divided mean of OUT
  let unsettled = outf_not_settled
end

* the least return loss over both states, and where
let rl_min_db = vecmin(rl_least)
let rl_min_hz = vecmax(rl_least_hz*(rl_least le rl_min_db))
print rl_min_db rl_min_hz
.endc
.end
