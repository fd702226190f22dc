* whole analog core driven phase by phase, with a current meter on the bus, for dbl and droop
* The deck sets vin_level and t0, instantiates the core on bus and reads i(vammeter).

.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp
.include $ROOT/spice/adc8_core.sp

* PARAMETERS
.param period=250n half=125n edge=2n
.param t_init=125n
.param vref_level=0.64
.param meter_level=0.85

* SUPPLY
vsupply vdd 0 {vdd}

* STIMULUS
vinput insrc 0 {vin_level}
rinput insrc vin 1k
vreference refsrc 0 {vref_level}
rreference refsrc vref 1k

* PHASE CONTROL
* High in up to three windows of 250 ns phases counted from t0: each starts at phase s, lasts
* w phases and is present when a is 1. Windows must not touch. A control with level0 = 1 starts
* high and falls at t_init, which lets every cell sample on VPARK first so each memory gate
* starts defined.
.subckt phase_control out level0=0 s1=20 w1=1 a1=1 s2=22 w2=1 a2=1 s3=24 w3=1 a3=1
vcontrol src 0 pwl(0 {level0*vdd} {t_init} {level0*vdd} {t_init+edge} 0
+ {t0+s1*period} 0 {t0+s1*period+edge} {a1*vdd}
+ {t0+(s1+w1)*period} {a1*vdd} {t0+(s1+w1)*period+edge} 0
+ {t0+s2*period} 0 {t0+s2*period+edge} {a2*vdd}
+ {t0+(s2+w2)*period} {a2*vdd} {t0+(s2+w2)*period+edge} 0
+ {t0+s3*period} 0 {t0+s3*period+edge} {a3*vdd}
+ {t0+(s3+w3)*period} {a3*vdd} {t0+(s3+w3)*period+edge} 0)
rcontrol src out 50
.ends

* COMPARATOR
* The comparator in reset takes only about 15 uA at its input, against up to 2 I_ref here,
* so it stays off (its own input switch open, its load on the bus) and a kit transmission
* gate into a source at the comparator's trip point reads the bus current.
vcmp_on cmp_on 0 0
vcmp_rst cmp_rst 0 {vdd}
vcmp_strobe cmp_strobe 0 0

* METER
xmeter_inverter_p meter_off meter_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_inverter_n meter_off meter_on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmeter_n bus meter_on meter_in 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmeter_p bus meter_off meter_in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vammeter meter_in meter_level 0
vmeter meter_level 0 {meter_level}

* DEVICE UNDER TEST
xcore vdd 0 vin vref bus bus
+ in_on ref_on ped_on h_on a_on b_on h_smp a_smp b_smp cmp_on cmp_rst cmp_strobe cmp adc8_core
