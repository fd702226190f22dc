vi_ref_pm: reference V-I loop gain at the gate line VGR by Middlebrook injection

* Leaves and levels. signoff drops the include of any leaf that it supplies itself.
.include $ROOT/build/sim/bias.spice
.include $ROOT/build/sim/res_pair.spice
.include $ROOT/build/sim/ota_fc.spice
.include $ROOT/build/sim/ref_array.spice
.include $ROOT/build/sim/vi_in_mirror.spice
.include $ROOT/build/sim/si_cell.spice
.include $ROOT/build/sim/park.spice
.include $ROOT/build/sim/comp.spice
.include $ROOT/spice/vi_in.sp

* SUPPLY
vdd VDD 0 {vdd}
vddota VDDOTA 0 {vdd}
vddarr VDDARR 0 {vdd}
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
* vi_ref with its loop opened between the OTA output and VGR. The strap from VBPC to VCR
* follows vi_ref.
xbias VDD VSS VBP VBPC VBN VBNC bias
xres VSS RIN RREF res_pair
xota VDDOTA VSS RREF VREF OUT VBP VBPC VBN VBNC ota_fc
vinj VGR OUT dc 0 ac 0
iinj 0 VGR dc 0 ac 0
xarray VDDARR VSS VGR VCR RREF BUSA VPARK REF_ON PED_ON ref_array
rstrap VBPC VCR 1

* LOAD
* I_ref is on BUS and H samples it, as in P4 with b = 1. The pedestal and the input copy
* are steered to VPARK, which park holds. A and B sample on VPARK, so every memory gate
* has a defined operating point, and all three hang their J devices on VGR and VCR.
* The comparator is off the bus and held in reset.
vbus_meter BUSA BUS 0
xvin VDD VSS VIN RIN BUS VPARK IN_ON VBP VBPC VBN VBNC vi_in
xh VDD VSS BUS VPARK H_ON SMP VGR VCR VBN si_cell
xa VDD VSS BUS VPARK AB_ON SMP VGR VCR VBN si_cell
xb VDD VSS BUS VPARK AB_ON SMP VGR VCR VBN si_cell
xpark VDD VSS VPARK VBN park
xcmp VDD VSS BUS CMP_ON CMP_RST CMP_STROBE CMP VBN comp

* CONTROL
.control
set num_threads=1
save out vgr bus vpark i(vinj) i(vbus_meter) i(vddota) i(vddarr)
op
let i_ref = i(vbus_meter)
let i_ota = -i(vddota)
let i_array = -i(vddarr)
let v_bus = v(bus)
let v_park = v(vpark)

alter vinj acmag=1
ac dec 40 10 1g
let tv = -v(out)/v(vgr)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
let ugf = -1
let ph_ugf = -1000
meas ac ugf when loop_mag=1 fall=1
meas ac ph_ugf find loop_ph when loop_mag=1 fall=1
if ugf > 0
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf/1e6
  let dc_gain_db = db(loop_mag[0])
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "loop_gain_db = $&dc_gain_db"
end
let i_ref_ua = op1.i_ref*1e6
let i_ota_ua = op1.i_ota*1e6
let i_array_ua = op1.i_array*1e6
let v_bus_v = op1.v_bus
let v_park_v = op1.v_park
echo "i_ref_ua = $&i_ref_ua"
echo "idd_ota_ua = $&i_ota_ua"
echo "idd_array_ua = $&i_array_ua"
echo "v_bus_v = $&v_bus_v"
echo "v_park_v = $&v_park_v"
.endc
.end
