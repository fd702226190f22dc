adc8 wake-up: conversions back to back from a supply ramp

* CLOCK
.param period=250n

.include $ROOT/benches/converter.inc

* PARAMETERS
* Reset holds the sequencer idle through the ramp and lets it go so that the first
* conversion starts on the last clock edge before the supply is final. Conversions then
* start every 10 us, so the figure takes the values 0, 9.9, 19.9 us and so on. Two code
* centres alternate from one conversion to the next, so a gain error shows on the high one.
.param lsb=2.5m
.param v_zero=0.08
.param v_mid={v_zero+128.5*lsb}
.param v_high={v_zero+224.5*lsb}
.param t_ramp=5u
.param t_begin={t_ramp-period/2}
.param t_reset={t_begin-25n}
.param conversions=4
.param t_step={t_begin-1u}
.param t_stop={t_begin+conversions*conversion-0.5u}
.csparam t_stop={t_stop}
.csparam t_ramp={t_ramp}
.csparam t_reset={t_reset}
.csparam t_reset_end={t_reset+2n}
.csparam vdd_level={vdd}
.csparam conversions={conversions}

* STIMULUS
* Each step changes during cycle 9 of the conversion before it.
vstair insrc 0 pwl(0 {v_mid}
+ {t_step+1*conversion} {v_mid} {t_step+1*conversion+100n} {v_high}
+ {t_step+2*conversion} {v_high} {t_step+2*conversion+100n} {v_mid}
+ {t_step+3*conversion} {v_mid} {t_step+3*conversion+100n} {v_high})

* CONTROL
* The shared set-up holds the supply at vdd and releases reset after 300 ns, so both sources
* are given new waveforms here.
.control
set num_threads=1
alter @vsupply[pwl] = [ 0 0 $&t_ramp $&vdd_level ]
alter @vreset[pwl] = [ 0 $&vdd_level 5n $&vdd_level 7n 0 $&t_reset 0 $&t_reset_end $&vdd_level ]
save v(vin) v(vdd) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 2n $&t_stop
linearize
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vin) v(vdd) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
echo $&conversions > wake_steps.txt
.endc
.end
