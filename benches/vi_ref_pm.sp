vi_ref_pm: reference V-I loop gain at the gate line VGR by Middlebrook injection

* SUPPLY
vdd VDD 0 {vdd}
vddota VDDOTA 0 {vdd}
vddarr VDDARR 0 {vdd}
vss VSS 0 0

* STIMULUS
vvref VREFS 0 0.64
rvref VREFS VREF 1k
von ONS 0 {vdd}
rref ONS REF_ON 50
voff OFFS 0 0
rped OFFS PED_ON 50
ron OFFS CELL_ON 50
vsmp SMPS 0 {vdd}
rsmp SMPS SMP 50

* DEVICE UNDER TEST
* vi_ref with its loop opened between the OTA output and VGR
xbias VDD VSS VBP VBPC VBN VBNC bias
xres VSS RIN RREF res_pair
xota VDDOTA VSS RREF VREF OUT VBP VBPC VBN VBNC ota_fc
vinj VGR OUT dc 0 ac 0
iinj 0 VGR dc 0 ac 0
xarray VDDARR VSS VGR VBPC RREF BUS VPARK REF_ON PED_ON ref_array

* LOAD
* The pedestal is parked, so BUS takes I_ref alone. Three memory cells hang
* their J devices on VGR and VBPC, and they sample from VPARK so that every
* memory gate has a defined operating point.
xh VDD VSS BUS VPARK CELL_ON SMP VGR VBPC VBN si_cell
xa VDD VSS BUS VPARK CELL_ON SMP VGR VBPC VBN si_cell
xb VDD VSS BUS VPARK CELL_ON SMP VGR VBPC VBN si_cell
vbus BUS 0 0.8
vpark VPARK 0 0.8
vrin RIN 0 0.4

* CONTROL
.control
set num_threads=1
save out vgr i(vinj) i(vbus) i(vddota) i(vddarr)
op
let i_ref = i(vbus)
let i_ota = -i(vddota)
let i_array = -i(vddarr)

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
echo "i_ref_ua = $&i_ref_ua"
echo "idd_ota_ua = $&i_ota_ua"
echo "idd_array_ua = $&i_array_ua"
.endc
.end
