* dc: operating points of the output stage in both static data states
.include ../build/sky130/output_stage.spice
.include ../build/sky130/termination_params.spice
.include lib/package.sp
.include lib/laser.sp
.include lib/dummy.sp
.include lib/sources.sp

.param vdd=1.8
.param imod_ma=40
.param laser_supply=3.3

.csparam imod={imod_ma*1m}
.csparam vdd_v={vdd}
.csparam replica_ratio={replica_ratio}
.csparam outf_ratio={outf_ratio}
.csparam ma1_per_bias={ma1_per_bias}
.csparam laser_v={laser_supply}

xstage out outb inp inn imset rref vihref vdd vddh 0 output_stage
vdd vdd 0 {vdd}
* the replica's feed runs from VDDH, tied to the laser supply
vddh vddh 0 {laser_supply}

* laser on OUT, the dummy load on OUTB from a supply of its own so that VDD carries only the
* stage's current, and IMSET from another
xlaser pkg laser
xpackage pkg out package
vdummy dummy_supply 0 {vdd}
xdummy outb dummy_supply dummy
vimset imset_supply 0 {vdd}
ximset imset_supply imset imset_source
xrref rref 0 rref_load

* static data: sel = 1 puts INP at VIHREF (switch A on, OUT low), sel = 0 puts INN there
vsel sel 0 1
binp inp 0 v = v(vihref) - data_swing*(1 - v(sel))
binn inn 0 v = v(vihref) - data_swing*v(sel)
.param data_swing=0.6

* Under data the filter holds OUTF at the divided mean of OUT's two levels. A static state would
* leave it at one level, so the bench holds it there by name and finds the mean by iteration.
vhold xstage.outf 0 0.25

.include lib/stage_guesses.sp

.control
setplot const
let out_v = vector(2)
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

let outb_ma = vector(2)
let switch_a_ma = 0
let ma1_ma = vector(2)
let replica_ma = vector(2)
let vc_v = vector(2)
let device_v = vector(2)
let bias_ua = 0
let state = 0
while state < 2
  alter vsel dc = 1 - state
  alter vhold dc = hold
  op
  let const.out_v[state] = v(out)
  let const.outb_ma[state] = -1000*i(vdummy)
  let const.ma1_ma[state] = 1000*@m.xstage.xterm.xma1.msky130_fd_pr__nfet_01v8[id]
  let const.replica_ma[state] = 1000*@m.xstage.xterm.xmr1.msky130_fd_pr__nfet_01v8[id]
  let const.vc_v[state] = v(xstage.vc)
  if state = 0
    let const.switch_a_ma = 1000*@m.xstage.xpair.xmsa.msky130_fd_pr__nfet_01v8[id]
  end
  let const.bias_ua = 1e6*abs(@m.xstage.xbias.xmp2.msky130_fd_pr__pfet_01v8[id])

  * the on switch and the tail, each against its own saturation edge
  if state = 0
    let switch_margin_v = @m.xstage.xpair.xmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xstage.xpair.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
  else
    let switch_margin_v = @m.xstage.xpair.xmsb.msky130_fd_pr__nfet_01v8[vds] - @m.xstage.xpair.xmsb.msky130_fd_pr__nfet_01v8[vdsat]
  end
  let tail_margin_v = @m.xstage.xpair.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xstage.xpair.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  print switch_margin_v tail_margin_v

  * the bias driver's side on VC conducts with switch A off
  if state = 1
    let driver_margin_v = @m.xstage.xdriver.xma.msky130_fd_pr__nfet_01v8[vds] - @m.xstage.xdriver.xma.msky130_fd_pr__nfet_01v8[vdsat]
    print driver_margin_v
  end

  * the thick mirror's output into REPD
  let feed_margin_v = abs(@m.xstage.xbias.xmph2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xstage.xbias.xmph2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  print feed_margin_v

  * power with Imod steered to OUTB: VDD's, the feed's from VDDH, and what the termination and Rg
  * draw from OUT
  if state = 1
    let power_mw = 1000*(-vdd_v*i(vdd) - laser_v*i(vddh) + v(out)*i(v.xlaser.vcurrent))
    print power_mw
  end

  * the largest voltage across a 1.8 V device that sits on OUT, VC, REPD or the sink, its body on VSS
  let across = vector(10)
  let across[0] = v(out) - v(xstage.xterm.mid)
  let across[1] = v(out) - v(xstage.xterm.vg)
  let across[2] = v(xstage.repd) - v(xstage.reps)
  let across[3] = v(xstage.repd) - v(xstage.vgb)
  let across[4] = v(xstage.xbias.fc)
  let across[5] = v(out) - v(xstage.xpair.tail)
  let across[6] = v(xstage.vc) - v(xstage.xdriver.tail)
  let across[7] = v(out)
  let across[8] = v(xstage.vc)
  let across[9] = v(xstage.repd)
  let const.device_v[state] = vecmax(abs(across))

  let out_level_v = v(out)
  let vc_level_v = v(xstage.vc)
  let vgb_v = v(xstage.vgb)
  let repd_v = v(xstage.repd)
  print out_level_v vc_level_v vgb_v repd_v
  setplot const
  let state = state + 1
end

* OUTF against the divided mean of OUT's two levels, as held
let outf_v = hold
let outf_residual_mv = 1000*(hold - outf_ratio*mean(out_v))
print pass outf_v outf_residual_mv
if abs(outf_residual_mv) > 1
  echo error: OUTF did not settle within 1 mV of the divided mean of OUT
  let unsettled = outf_not_settled
end

* Imod at OUT and at the dummy, against 200 x IMSET
let imod_error_pct = 100*(switch_a_ma - imod*1000)/(imod*1000)
let imod_dummy_error_pct = 100*((outb_ma[1] - outb_ma[0]) - imod*1000)/(imod*1000)
print imod_error_pct imod_dummy_error_pct

* Ma1's mean over the two states, against r times the replica's feed as drawn from the bias current
let ma1_mean_ma = mean(ma1_ma)
let ma1_design_ma = ma1_per_bias*bias_ua/1000
let ma1_error_pct = 100*(ma1_mean_ma/ma1_design_ma - 1)
let replica_scaled_ma = replica_ratio*mean(replica_ma)
print ma1_mean_ma ma1_design_ma ma1_error_pct replica_scaled_ma bias_ua

let device_vmax_v = vecmax(device_v)
print device_vmax_v
.endc
.end
