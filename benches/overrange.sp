adc8 conversions out of range and the conversions after them

* CLOCK
.param period=250n

.include $ROOT/benches/converter.inc

* PARAMETERS
* Below range, mid-scale, above range, low end, then mid-scale and low end again after an
* in-range conversion, so each in-range input has a reference that followed no overrange.
.param lsb=2.5m
.param v_zero=0.08
.param v_under=0.02
.param v_over=0.78
.param v_mid={v_zero+150.5*lsb}
.param v_low={v_zero+25.5*lsb}
.param conversions=6
.param t_step={t_first-1u}
.param t_stop={t_first+(conversions-1)*conversion+9.5u}
.csparam t_stop={t_stop}
.csparam conversions={conversions}

* STIMULUS
* Each step changes during cycle 9 of the conversion before it.
vstair insrc 0 pwl(0 {v_under}
+ {t_step+1*conversion} {v_under} {t_step+1*conversion+100n} {v_mid}
+ {t_step+2*conversion} {v_mid} {t_step+2*conversion+100n} {v_over}
+ {t_step+3*conversion} {v_over} {t_step+3*conversion+100n} {v_low}
+ {t_step+4*conversion} {v_low} {t_step+4*conversion+100n} {v_mid}
+ {t_step+5*conversion} {v_mid} {t_step+5*conversion+100n} {v_low})

* CONTROL
.control
set num_threads=1
save v(vin) v(vdd) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 2n $&t_stop
linearize
set wr_singlescale
set wr_vecnames
wrdata overrange.dat v(vin) v(vdd) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
echo $&conversions > overrange_steps.txt
.endc
.end
