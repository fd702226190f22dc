adc8 staircase conversion at 200 kS/s

* CLOCK
.param period=125n

.include $ROOT/benches/converter.inc

* PARAMETERS
* the code centres of conv
.param lsb=2.5m
.param v_zero=0.08
.param v0={v_zero+21.5*lsb} v1={v_zero+50.5*lsb} v2={v_zero+79.5*lsb} v3={v_zero+108.5*lsb}
.param v4={v_zero+137.5*lsb} v5={v_zero+166.5*lsb} v6={v_zero+195.5*lsb} v7={v_zero+224.5*lsb}
.param t_step={t_first-4*period}
.param t_stop={t_first+8*conversion-2*period}
.csparam t_stop={t_stop}
.csparam period={period}

* STIMULUS
* Each step changes during cycle 9 of the conversion before it.
vstair insrc 0 pwl(0 {v0}
+ {t_step+1*conversion} {v0} {t_step+1*conversion+100n} {v1}
+ {t_step+2*conversion} {v1} {t_step+2*conversion+100n} {v2}
+ {t_step+3*conversion} {v2} {t_step+3*conversion+100n} {v3}
+ {t_step+4*conversion} {v3} {t_step+4*conversion+100n} {v4}
+ {t_step+5*conversion} {v4} {t_step+5*conversion+100n} {v5}
+ {t_step+6*conversion} {v5} {t_step+6*conversion+100n} {v6}
+ {t_step+7*conversion} {v6} {t_step+7*conversion+100n} {v7})

* CONTROL
.control
set num_threads=1
save v(vin) v(vdd) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 2n $&t_stop
linearize
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(vin) v(vdd) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
echo "8 $&period" > conv_steps.txt
.endc
.end
