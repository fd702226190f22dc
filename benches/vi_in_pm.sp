vi_in_pm: input V-I loop gain at the pass gate by Middlebrook injection

* PARAMETERS
.param vin=0.4

* SUPPLY
vdd VDD 0 {vdd}
vddota VDDOTA 0 {vdd}
vddmir VDDMIR 0 {vdd}
vss VSS 0 0

* STIMULUS
vvin VINS 0 {vin}
rvin VINS VIN 1k
von ONS 0 {vdd}
ron ONS IN_ON 50

* DEVICE UNDER TEST
* vi_in with its loop opened between the OTA output and the pass gate line
xbias VDD VSS VBP VBPC VBN VBNC bias
xres VSS RIN RREF res_pair
xota VDDOTA VSS RIN VIN OUT VBP VBPC VBN VBNC ota_fc
vinj G OUT dc 0 ac 0
iinj 0 G dc 0 ac 0
xmirror VDDMIR VSS G VBPC RIN BUS VPARK IN_ON vi_in_mirror

* LOAD
vbus BUS 0 0.8
vpark VPARK 0 0.8
vrref RREF 0 0.64

* CONTROL
.control
set num_threads=1
save out g i(vinj) i(vbus) i(vddota) i(vddmir)
op
let i_in = i(vbus)
let i_ota = -i(vddota)
let i_mirror = -i(vddmir)

alter vinj acmag=1
ac dec 40 10 1g
let tv = -v(out)/v(g)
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
let i_in_ua = op1.i_in*1e6
let i_ota_ua = op1.i_ota*1e6
let i_mirror_ua = op1.i_mirror*1e6
echo "i_in_ua = $&i_in_ua"
echo "idd_ota_ua = $&i_ota_ua"
echo "idd_mirror_ua = $&i_mirror_ua"
.endc
.end
