bias_pm: cascode line driver loop gain at VBPC by Middlebrook injection

* Leaves and levels. signoff drops the include of any leaf that it supplies itself.
.include $ROOT/build/sim/res_pair.spice
.include $ROOT/build/sim/ota_fc.spice
.include $ROOT/build/sim/ref_array.spice
.include $ROOT/build/sim/vi_in_mirror.spice
.include $ROOT/build/sim/si_cell.spice
.include $ROOT/build/sim/park.spice
.include $ROOT/build/sim/comp.spice
.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp

* OPENED BIAS
* The line driver's loop closes inside bias, so the Makefile writes bias_open, the same leaf
* with its four shunt drains (MN10A to MN10D) on a port of their own, SINK.
.include $ROOT/build/sim/bias_open.spice

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* STIMULUS
vvref VREFS 0 0.64
rvref VREFS VREF 1k
vvin VINS 0 0.4
rvin VINS VIN 1k
von ONS 0 {vdd}
voff OFFS 0 0
rref ONS REF_ON 50
rped OFFS PED_ON 50
rin_on OFFS IN_ON 50
rh_on ONS H_ON 50
rab_on OFFS AB_ON 50
rsmp ONS SMP 50
rcmp_on OFFS CMP_ON 50
rcmp_rst ONS CMP_RST 50
rcmp_strobe OFFS CMP_STROBE 50

* DEVICE UNDER TEST
* The loop is opened where the shunt drains meet the line, and a break at the shunt gates
* gives the same gain. SINK is a current-source output of over 1 Mohm, and the line looks
* into the follower sources (about 11 kohm at tt) and 15 pF, so the injection sits between
* a high and a low impedance at every frequency.
xbias VDD VSS VBP VBPC VBN VBNC SINK bias_open
vinj VBPC SINK dc 0 ac 0
iinj 0 VBPC dc 0 ac 0

* LOAD
* The whole core as in adc8_core, in the state of vi_ref_pm. I_ref is on BUS and H samples
* it, A and B sample on VPARK, the input copy and the pedestal are parked and the
* comparator is off the bus in reset.
xres VSS RIN RREF res_pair
xvin VDD VSS VIN RIN BUS VPARK IN_ON VBP VBPC VBN VBNC vi_in
xvref VDD VSS VREF RREF BUS VPARK REF_ON PED_ON VGR VCR VBP VBPC VBN VBNC vi_ref
xh VDD VSS BUS VPARK H_ON SMP VGR VCR VBN si_cell
xa VDD VSS BUS VPARK AB_ON SMP VGR VCR VBN si_cell
xb VDD VSS BUS VPARK AB_ON SMP VGR VCR VBN si_cell
xcmp VDD VSS BUS CMP_ON CMP_RST CMP_STROBE CMP VBN comp
xpark VDD VSS VPARK VBN park
cbus BUS VSS 60f
cpark VPARK VSS 60f
cgr VGR VSS 40f
ccr VCR VSS 40f

* CONTROL
.control
set num_threads=1
save vbpc sink i(vinj)
op
let level_line = v(vbpc)

alter vinj acmag=1
ac dec 40 10 10g
let tv = -v(sink)/v(vbpc)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 10g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)

* unity crossings over the sweep
let above = loop_mag gt 1
let points = length(above)
let steps = above[1,points-1] - above[0,points-2]
let crossings = mean(abs(steps))*(points - 1)

let line_level_v = op1.level_line
let dc_gain_db = db(loop_mag[0])
let dc_phase = loop_ph[0]
echo "vbpc_v = $&line_level_v"
echo "unity_crossings = $&crossings"
echo "loop_gain_db = $&dc_gain_db"
if abs(crossings - 1) > 0.5 | dc_gain_db < 0 | abs(dc_phase) > 90
  echo "bias_pm: not one unity crossing of a negative-feedback loop, no figure"
else
  meas ac ugf when loop_mag=1 fall=1
  meas ac ph_ugf find loop_ph when loop_mag=1 fall=1
  let pm = 180 + ph_ugf
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf"
end
.endc
.end
