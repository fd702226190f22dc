adc8 staircase conversion at 100 kS/s

* PARAMETERS
.param period=250n
.param conversion={40*period}
.param t_release=300n
.param t_first={375n}
.param vref_level=0.64
.param lsb=2.5m
.param v_zero=0.08
* code centres 21.5 + 29 k, so every output bit takes both values
.param v0={v_zero+21.5*lsb} v1={v_zero+50.5*lsb} v2={v_zero+79.5*lsb} v3={v_zero+108.5*lsb}
.param v4={v_zero+137.5*lsb} v5={v_zero+166.5*lsb} v6={v_zero+195.5*lsb} v7={v_zero+224.5*lsb}
.param t_step={t_first-1u}
.param t_stop={t_first+8*conversion-0.5u}
.csparam t_stop={t_stop}

* SEQUENCER MODEL
.model adc8_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc8_seq.vvp"]
.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp
.include $ROOT/spice/adc8_core.sp
.include $ROOT/spice/adc8.sp

* SUPPLY
vsupply vdd 0 {vdd}

* STIMULUS
* Each step changes during cycle 9 of the conversion before it.
vstair stair 0 pwl(0 {v0}
+ {t_step+1*conversion} {v0} {t_step+1*conversion+100n} {v1}
+ {t_step+2*conversion} {v1} {t_step+2*conversion+100n} {v2}
+ {t_step+3*conversion} {v2} {t_step+3*conversion+100n} {v3}
+ {t_step+4*conversion} {v3} {t_step+4*conversion+100n} {v4}
+ {t_step+5*conversion} {v4} {t_step+5*conversion+100n} {v5}
+ {t_step+6*conversion} {v5} {t_step+6*conversion+100n} {v6}
+ {t_step+7*conversion} {v6} {t_step+7*conversion+100n} {v7})
rstair stair vin 1k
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
cload7 dout7 0 10f
cload6 dout6 0 10f
cload5 dout5 0 10f
cload4 dout4 0 10f
cload3 dout3 0 10f
cload2 dout2 0 10f
cload1 dout1 0 10f
cload0 dout0 0 10f
cloads sout 0 10f
cloadd done 0 10f

* CONTROL
.control
set num_threads=1
save v(vin) v(vdd) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 2n $&t_stop
linearize
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(vin) v(vdd) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
echo 8 > conv_steps.txt
.endc
.end
