* servo: the servo amplifier alone, open loop, over its input common mode
.include ../build/sky130/output_stage.spice
.include ../build/sky130/termination_params.spice
.include lib/sources.sp

.param vdd=1.8
.param laser_supply=3.3

.csparam vdd_v={vdd}

xservo inp inn out pb vdd 0 servo_amp
vdd vdd 0 {vdd}

* PB from the stage's own constant-gm bias, on a supply of its own so that VDD feeds only the servo
xbias bias_supply vddh vb pb repd rref 0 constant_gm
vbias bias_supply 0 {vdd}
vddh vddh 0 {laser_supply}
vrepd repd 0 1.3
xrref rref 0 rref_load

* open loop: INP at the common mode with the AC drive, and INN held at DC where OUT sits at half of
* VDD, through 1 GH, while 1 F holds it to the common mode for AC
vcm cm 0 0.3
vinp inp cm dc 0 ac 1
einn inn_level cm out half 1
vhalf half 0 {vdd/2}
lfeedback inn_level inn 1g
cfeedback inn cm 1

* first guesses, and a teraohm from every node to ground, which the operating point needs near the top
* of the sweep
.option rshunt=1e12
.nodeset v(out)=0.9 v(pb)=0.8 v(xservo.tail)=1.3 v(xservo.first)=0.6 v(xservo.diode)=0.6 v(vb)=1.0

.control
setplot const
* The sweep runs up to 0.3 V under VDD and stops at the first level past the top of the range where the
* gain holds 60 dB: further up the bench's DC loop can no longer hold OUT and the operating point fails.
let levels = floor((vdd_v - 0.3)/0.01) + 1
let gain = 0*vector(levels)
let cm_v = 0*vector(levels)
let held = 0
let index = 0
while index < levels
  let const.cm_v[index] = index*0.01
  alter vcm dc = const.cm_v[index]
  ac lin 1 1 1
  let const.gain[index] = db(mag(v(out)))
  setplot const
  if gain[index] ge 60
    let held = 1
  else
    if held = 1
      break
    end
  end
  let index = index + 1
end

* the range over which the gain holds 60 dB
let holds = gain ge 60
let cm_bottom_v = vecmin(cm_v + 10*(1 - holds))
let cm_top_gap_v = vdd_v - vecmax(cm_v*holds)
if vecmax(holds) = 0
  echo error: the gain holds 60 dB at no common mode
  let cm_bottom_v = no_common_mode
end
print cm_bottom_v cm_top_gap_v

* quiescent current and gain where the stage's dividers put the inputs, about 0.3 V
alter vcm dc = 0.3
op
let iq_ua = -1e6*i(vdd)
print iq_ua
ac lin 1 1 1
let gain_db = db(mag(v(out)))
print gain_db
.endc
.end
