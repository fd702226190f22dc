adc8 front end: offset and gain from VIN to the first residue

* PARAMETERS
* Bench-driven phases, one per 250 ns, with the gate switch closed for the first half:
* idle, input into A, A and pedestal into H, H into A, H into B,
* A + B + I_ref into the meter, I_ref alone into the meter.
.param period=250n
.param edge=2n
.param half={period/2}
.param vref_level=0.64
.param vin_low=0.12
.param vin_high=0.68
.param meter_level=0.85
.param t_settle=2u
.param t_sequence={8*period}
.param t_second={t_settle+t_sequence+1u}
.param t_stop={t_second+t_sequence}
.csparam t_stop={t_stop}
.csparam t_first={t_settle}
.csparam t_second={t_second}
.csparam period_cs={period}

.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp
.include $ROOT/spice/adc8_core.sp

* SUPPLY
vsupply vdd 0 {vdd}

* STIMULUS
vinput insrc 0 pwl(0 {vin_low} {t_second-0.8u} {vin_low} {t_second-0.7u} {vin_high})
rinput insrc vin 1k
vreference refsrc 0 {vref_level}
rreference refsrc vref 1k

* PHASE CONTROLS
* Up to three windows a control, repeated in both sequences. A window starts at phase s,
* lasts w periods (0.5 for a gate switch) and is present when a is 1. Windows come in order
* of s, and unused ones sit at the end of the sequence with a = 0.
.subckt fe_control out s1=1 w1=1 a1=1 s2=7 w2=0.25 a2=0 s3=7.5 w3=0.25 a3=0
vcontrol src 0 pwl(0 0
+ {t_settle+s1*period} 0 {t_settle+s1*period+edge} {a1*vdd}
+ {t_settle+(s1+w1)*period} {a1*vdd} {t_settle+(s1+w1)*period+edge} 0
+ {t_settle+s2*period+3*edge} 0 {t_settle+s2*period+4*edge} {a2*vdd}
+ {t_settle+(s2+w2)*period+3*edge} {a2*vdd} {t_settle+(s2+w2)*period+4*edge} 0
+ {t_settle+s3*period+6*edge} 0 {t_settle+s3*period+7*edge} {a3*vdd}
+ {t_settle+(s3+w3)*period+6*edge} {a3*vdd} {t_settle+(s3+w3)*period+7*edge} 0
+ {t_second+s1*period} 0 {t_second+s1*period+edge} {a1*vdd}
+ {t_second+(s1+w1)*period} {a1*vdd} {t_second+(s1+w1)*period+edge} 0
+ {t_second+s2*period+3*edge} 0 {t_second+s2*period+4*edge} {a2*vdd}
+ {t_second+(s2+w2)*period+3*edge} {a2*vdd} {t_second+(s2+w2)*period+4*edge} 0
+ {t_second+s3*period+6*edge} 0 {t_second+s3*period+7*edge} {a3*vdd}
+ {t_second+(s3+w3)*period+6*edge} {a3*vdd} {t_second+(s3+w3)*period+7*edge} 0)
rcontrol src out 50
.ends
xin_on in_on fe_control s1=1
xped_on ped_on fe_control s1=2
xa_on a_on fe_control s1=1 w1=3 s2=5 w2=1 a2=1
xa_smp a_smp fe_control s1=1 w1=0.5 s2=3 w2=0.5 a2=1
xh_on h_on fe_control s1=2 w1=3
xh_smp h_smp fe_control s1=2 w1=0.5
xb_on b_on fe_control s1=4 w1=2
xb_smp b_smp fe_control s1=4 w1=0.5
xref_on ref_on fe_control s1=5 w1=2
xmeter_on meter_on fe_control s1=5 w1=2
vcmp_on cmp_on 0 0
vcmp_rst cmp_rst 0 {vdd}
vcmp_strobe cmp_strobe 0 0

* DEVICE UNDER TEST
xcore vdd 0 vin vref bus bus
+ in_on ref_on ped_on h_on a_on b_on h_smp a_smp b_smp cmp_on cmp_rst cmp_strobe cmp adc8_core

* METER
* The comparator takes only a few uA in reset, against up to 2 I_ref here, so it stays off
* the bus and a kit transmission gate into a source near its trip point reads the currents.
xmeter_inverter_p meter_off meter_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
xmeter_inverter_n meter_off meter_on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xmeter_n bus meter_on meter_in 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmeter_p bus meter_off meter_in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe meter_in meter_level 0
vmeter meter_level 0 {meter_level}

* CONTROL
.control
set num_threads=1
save i(vprobe)
tran 1n $&t_stop
let t_a = $&t_first + 5.6*$&period_cs
let t_b = $&t_first + 5.95*$&period_cs
let t_c = $&t_first + 6.6*$&period_cs
let t_d = $&t_first + 6.95*$&period_cs
meas tran sum_low avg i(vprobe) from=$&t_a to=$&t_b
meas tran ref_low avg i(vprobe) from=$&t_c to=$&t_d
let t_a = $&t_second + 5.6*$&period_cs
let t_b = $&t_second + 5.95*$&period_cs
let t_c = $&t_second + 6.6*$&period_cs
let t_d = $&t_second + 6.95*$&period_cs
meas tran sum_high avg i(vprobe) from=$&t_a to=$&t_b
meas tran ref_high avg i(vprobe) from=$&t_c to=$&t_d
let i_ref = 0.5*(ref_low + ref_high)
let x_low = 256*(ref_low - sum_low)/(2*ref_low)
let x_high = 256*(ref_high - sum_high)/(2*ref_high)
let gain = (x_high - x_low)/224
let gain_err_pct = (gain - 1)*100
let offset_lsb = x_low/gain - 16
let i_ref_ua = i_ref*1e6
echo "i_ref_ua = $&i_ref_ua"
echo "x_low_lsb = $&x_low"
echo "x_high_lsb = $&x_high"
echo "gain_err_pct = $&gain_err_pct"
echo "offset_lsb = $&offset_lsb"
.endc
.end
