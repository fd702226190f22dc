adc8 supply current at mid-scale, 100 kS/s

* PARAMETERS
.param period=250n
.param conversion={40*period}
.param t_release=300n
.param t_first=375n
* mid-code 128 at its centre, so no bit sits at zero overdrive
.param vin_level=0.40125
.param vref_level=0.64
.param t_stop={t_first+2*conversion}
.csparam t_stop={t_stop}
.csparam t_from={t_first+conversion}
.csparam t_to={t_first+2*conversion}

* SEQUENCER MODEL
.model adc8_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc8_seq.vvp"]
.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp
.include $ROOT/spice/adc8_core.sp
.include $ROOT/spice/adc8.sp

* SUPPLY
vsupply vdd 0 {vdd}

* STIMULUS
vinput insrc 0 {vin_level}
rinput insrc vin 1k
vreference refsrc 0 {vref_level}
rreference refsrc vref 1k
vclock clksrc 0 pulse(0 {vdd} 125n 2n 2n 123n {period})
rclock clksrc clk 50
vreset rst_n 0 pwl(0 {vdd} 5n {vdd} 7n 0 {t_release} 0 {t_release+2n} {vdd})
venable en 0 {vdd}

* DEVICE UNDER TEST
xdut vdd 0 vin vref clk rst_n en
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sout done sample start adc8

* LOAD
cloads sout 0 10f
cloadd done 0 10f

* CONTROL
.control
set num_threads=1
save i(vsupply)
tran 2n $&t_stop
meas tran supply_avg avg i(vsupply) from=$&t_from to=$&t_to
let avg_ua = -supply_avg*1e6
echo "avg_ua = $&avg_ua"
.endc
.end
