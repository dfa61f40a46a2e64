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

xstage out outb inp inn imset rref vihref vdd 0 output_stage
vdd vdd 0 {vdd}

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

.nodeset v(xstage.vgb)=1.1 v(xstage.vb)=1.0 v(xstage.pb)=0.7

.control
setplot const
let states = vector(2)
let outb_ma = vector(2)
let replica_vds = vector(2)
let ma1_vds = vector(2)
let ma1_ma = vector(2)
let replica_ma = vector(2)
let state = 0
while state < 2
  alter vsel dc = 1 - state
  op
  let const.outb_ma[state] = -1000*i(vdummy)
  let const.replica_vds[state] = v(xstage.repd) - v(xstage.reps)
  let const.ma1_vds[state] = v(out) - v(xstage.xterm.mid)
  let const.ma1_ma[state] = 1000*@m.xstage.xterm.xma1.msky130_fd_pr__nfet_01v8[id]
  let const.replica_ma[state] = 1000*@m.xstage.xterm.xmr1.msky130_fd_pr__nfet_01v8[id]

  * the on switch and the tail, each against its own saturation edge
  if state = 0
    let switch_margin_v = @m.xstage.xpair.xmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xstage.xpair.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
  else
    let switch_margin_v = @m.xstage.xpair.xmsb.msky130_fd_pr__nfet_01v8[vds] - @m.xstage.xpair.xmsb.msky130_fd_pr__nfet_01v8[vdsat]
  end
  let tail_margin_v = @m.xstage.xpair.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xstage.xpair.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  print switch_margin_v tail_margin_v

  * power with Imod steered to OUTB: VDD's, and what the termination and Rg draw from OUT
  if state = 1
    let power_mw = 1000*(-vdd_v*i(vdd) + v(out)*i(v.xlaser.vcurrent))
    print power_mw
  end

  * VC, where the bias driver pulls, and VGB, where the servo holds Ma1's gate
  let vc_v = v(xstage.vc)
  let vgb_v = v(xstage.vgb)
  print vc_v vgb_v

  * the servo's two inputs
  let reps_mv = 1000*v(xstage.reps)
  let cal_mv = 1000*v(xstage.cal)
  print reps_mv cal_mv
  setplot const
  let state = state + 1
end

* Imod from the dummy side, against 200 x IMSET
let imod_error_pct = 100*((outb_ma[1] - outb_ma[0]) - imod*1000)/(imod*1000)
print imod_error_pct

* the replica against Ma1, over the two states
let replica_vds_offset_v = mean(replica_vds) - mean(ma1_vds)
let ma1_mean_ma = mean(ma1_ma)
let replica_scaled_ma = replica_ratio*mean(replica_ma)
print replica_vds_offset_v ma1_mean_ma replica_scaled_ma
.endc
.end
