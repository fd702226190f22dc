bias_up: start-up of the bias with the whole core as its load, from three dead states

.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp
.include $ROOT/spice/adc8_core.sp

* OPTIONS
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e12

* PARAMETERS
* ramped=1 ramps the supply from 0 in t_ramp. ramped=0 holds the supply up and the bias
* lines dead until t_release.
.param ramped=1
.param t_ramp=5u
.param t_release=1u
.param vin_level=0.40125
.param vref_level=0.64

* SUPPLY
vsupply vdd 0 pwl(0 {vdd*(1-ramped)} {t_ramp} {vdd})
vss vss 0 0

* STIMULUS
rinput insrc vin 1k
vinput insrc 0 {vin_level}
rreference refsrc vref 1k
vreference refsrc 0 {vref_level}

* DEVICE UNDER TEST
* Controls held as the sequencer leaves them between conversions: every switch open,
* every cell parked, the comparator in reset.
xcore vdd vss vin vref bus bus
+ vss vss vss vss vss vss vss vss vss vss vdd vss cmp adc8_core

* DEAD START
vhold hold 0 pwl(0 {1-ramped} {t_release} {1-ramped} {t_release+2n} 0)
shold_vbp xcore.vbp vdd hold 0 release
shold_vbpc xcore.vbpc vdd hold 0 release
shold_vbn xcore.vbn vss hold 0 release

* METER UNITS
* Ideal copies of the lines and the supply drive one cascoded n-unit and one cascoded
* p-unit, so the meters load no line and stay out of the core's supply current.
emeter_vdd meter_vdd 0 vdd 0 1
emeter_vbn meter_vbn 0 xcore.vbn 0 1
emeter_vbnc meter_vbnc 0 xcore.vbnc 0 1
emeter_vbp meter_vbp 0 xcore.vbp 0 1
emeter_vbpc meter_vbpc 0 xcore.vbpc 0 1
xmeter_n1 meter_nd meter_vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmeter_n2 meter_nc meter_vbnc meter_nd 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter_n meter_vdd meter_nc 0
xmeter_p1 meter_pd meter_vbp meter_vdd meter_vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeter_p2 meter_pc meter_vbpc meter_pd meter_vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmeter_p meter_pc 0 0

* CONTROL
* Each waveform (core supply current, n-unit, p-unit, VBPC, VGR) must come within 2% of its
* value at the end of the run and stay there. One that ends near zero or never settles is a
* failed start and leaves its case without a figure. A case that settles before its supply
* is final counts as 0 us. Each waveform's own time is printed in us as well.
.control
set num_threads=1
save i(vsupply) i(vmeter_n) i(vmeter_p) v(xcore.vbpc) v(xcore.vgr)

* START A, 5 US RAMP FROM 0
alterparam ramped=1
alterparam t_ramp=5u
reset
tran 5n 30u 0 20n
let t_final = 5u
let t_a = 0
let ok_a = 1
let last = length(time) - 1
let supply_ua = -i(vsupply)[last]*1e6
let vbpc_v = v(xcore.vbpc)[last]
let vgr_v = v(xcore.vgr)[last]
echo "idle_supply_ua = $&supply_ua"
echo "vbpc_v = $&vbpc_v"
echo "vgr_v = $&vgr_v"
let supply = -i(vsupply)
let unit_n = i(vmeter_n)
let unit_p = i(vmeter_p)
let vbpc = v(xcore.vbpc)
let vgr = v(xcore.vgr)
foreach probe supply unit_n unit_p vbpc vgr
  let wave = $probe
  let final = wave[last]
  let err = abs(wave/final - 1)
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if vecmax(err) < 0.02
    let tlast = t_final
  end
  if abs(final) < 1u or tlast < 0
    let ok_a = 0
  end
  let settle_us = (tlast - t_final)*1e6
  echo "ramp5us_$probe = $&settle_us"
  let t_a = max(t_a, tlast - t_final)
end

* START B, SUPPLY UP, BIAS LINES RELEASED AT 1 US
alterparam ramped=0
reset
tran 5n 28u 0 20n
let t_final = 1.002u
let t_b = 0
let ok_b = 1
let last = length(time) - 1
let supply = -i(vsupply)
let unit_n = i(vmeter_n)
let unit_p = i(vmeter_p)
let vbpc = v(xcore.vbpc)
let vgr = v(xcore.vgr)
foreach probe supply unit_n unit_p vbpc vgr
  let wave = $probe
  let final = wave[last]
  let err = abs(wave/final - 1)
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if vecmax(err) < 0.02
    let tlast = t_final
  end
  if abs(final) < 1u or tlast < 0
    let ok_b = 0
  end
  let settle_us = (tlast - t_final)*1e6
  echo "forced_$probe = $&settle_us"
  let t_b = max(t_b, tlast - t_final)
end

* START C, 10 MS RAMP FROM 0
alterparam ramped=1
alterparam t_ramp=10m
reset
tran 2u 10.03m 0 2u
let t_final = 10m
let t_c = 0
let ok_c = 1
let last = length(time) - 1
let supply = -i(vsupply)
let unit_n = i(vmeter_n)
let unit_p = i(vmeter_p)
let vbpc = v(xcore.vbpc)
let vgr = v(xcore.vgr)
foreach probe supply unit_n unit_p vbpc vgr
  let wave = $probe
  let final = wave[last]
  let err = abs(wave/final - 1)
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if vecmax(err) < 0.02
    let tlast = t_final
  end
  if abs(final) < 1u or tlast < 0
    let ok_c = 0
  end
  let settle_us = (tlast - t_final)*1e6
  echo "ramp10ms_$probe = $&settle_us"
  let t_c = max(t_c, tlast - t_final)
end

* FIGURES
let t_ramp5us_us = tran1.t_a*1e6
let t_forced_us = tran2.t_b*1e6
let t_ramp10ms_us = t_c*1e6
let t_us = max(t_ramp5us_us, max(t_forced_us, t_ramp10ms_us))
if tran1.ok_a = 1
  echo "t_ramp5us_us = $&t_ramp5us_us"
end
if tran2.ok_b = 1
  echo "t_forced_us = $&t_forced_us"
end
if ok_c = 1
  echo "t_ramp10ms_us = $&t_ramp10ms_us"
end
if tran1.ok_a + tran2.ok_b + ok_c = 3
  echo "t_us = $&t_us"
end
.endc
.end
