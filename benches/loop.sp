* loop: the servo loop closed around the whole stage, its loop gain, and a step of Imod
.include ../build/sky130/output_stage.spice
.include ../build/sky130/termination_params.spice
.include lib/package.sp
.include lib/laser.sp
.include lib/dummy.sp
.include lib/sources.sp

.param vdd=1.8
.param laser_supply=3.3
.param imod_low=10
.param imod_high=40
* the bench's allowance for the ring that the prbs bench will add to OUT's peak at a data edge
.param ring_v=0.08

.csparam outf_ratio={outf_ratio}
.csparam laser_v={laser_supply}
.csparam ring_v={ring_v}

xstage out outb inp inn imset rref vihref vdd vddh 0 output_stage
vdd vdd 0 {vdd}
vddh vddh 0 {laser_supply}
xlaser pkg laser
xpackage pkg out package
vdummy dummy_supply 0 {vdd}
xdummy outb dummy_supply dummy
xrref rref 0 rref_load

* IMSET stepped from imod_low to imod_high at 2 us and back at 22 us
vimset imset_supply 0 {vdd}
iimset imset_supply imset pwl(0 {imod_low/imset_ratio*1m} 2u {imod_low/imset_ratio*1m}
+ 2.001u {imod_high/imset_ratio*1m} 22u {imod_high/imset_ratio*1m} 22.001u {imod_low/imset_ratio*1m})

* switch A off, where OUT sits high
binp inp 0 v = v(vihref) - 0.6
binn inn 0 v = v(vihref)

* For the loop gain OUTF is held, so the loop closes through the replica alone. For the step it is
* let go through a teraohm, so the filter follows OUT as it does in use.
vhold hold 0 0.3
rhold hold xstage.outf 1m
* AC current into VGB, and a capacitor that holds the servo's input still for the reference impedance
iinject 0 xstage.vgb dc 0 ac 1
cnull xstage.repdiv 0 1e-18

.include lib/stage_guesses.sp

.control
setplot const

* OUTF at the divided OUT of the static state, at imod_low
op
let hold_v = outf_ratio*v(out)
alter vhold dc = hold_v

* Loop gain by Blackman's impedance formula at VGB: the impedance there with the loop closed, and with
* the servo's replica input held still, Z0 = Zc (1 + T).
ac dec 20 1 100meg
let z_closed = v(xstage.vgb)
setplot const
alter cnull 1
ac dec 20 1 100meg
let z_open = v(xstage.vgb)
let loop = z_open/ac1.z_closed - 1
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_unity_hz when loop_mag=1 fall=1
meas ac loop_deg_at_unity find loop_deg when loop_mag=1 fall=1
let loop_phase_margin_deg = 180 + loop_deg_at_unity
let loop_unity_mhz = loop_unity_hz/1e6
let loop_dc_db = db(loop_mag[0])
print loop_dc_db loop_unity_mhz loop_phase_margin_deg

* the step, with the filter on OUTF working
alter cnull 1e-18
alter rhold 1e12
tran 10n 42u
let vg_v = v(xstage.xterm.vg)
meas tran vg_high_end find vg_v at=22u
meas tran vg_high_before find vg_v at=20u
meas tran vg_low_end find vg_v at=42u
meas tran vg_low_before find vg_v at=40u
let vg_drift_mv = 1000*abs(vg_high_end - vg_high_before)
print vg_drift_mv
let vg_drift_mv = 1000*abs(vg_low_end - vg_low_before)
print vg_drift_mv
meas tran out_start_v find v(out) at=1.9u
meas tran out_peak_v max v(out)
let out_peak_ring_v = out_peak_v + ring_v
print out_peak_ring_v
.endc
.end
