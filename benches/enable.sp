adc8 enable taken low during a conversion

* CLOCK
.param period=250n

.include $ROOT/benches/converter.inc

* PARAMETERS
* EN falls in bit 5 of the first conversion and rises 20 clocks after that conversion ends.
* The first rising clock edge after EN rises starts the second conversion, which converts the
* same input as the first one.
.param lsb=2.5m
.param v_zero=0.08
.param v_first={v_zero+100.5*lsb}
.param v_third={v_zero+200.5*lsb}
.param t_off={t_first+20*period+60n}
.param t_on={t_off+conversion}
.param t_second={t_first+conversion+21*period}
.param conversions=3
.param t_stop={t_second+conversion+9.5u}
.csparam t_stop={t_stop}
.csparam t_off={t_off}
.csparam t_on={t_on}
.csparam vdd_level={vdd}
.csparam conversions={conversions}

* STIMULUS
vstair insrc 0 pwl(0 {v_first}
+ {t_second+conversion-1u} {v_first} {t_second+conversion-0.9u} {v_third})

* CONTROL
* The shared set-up holds EN high, so it is turned into a pulse low here.
.control
set num_threads=1
let t_off_end = t_off+2e-9
let t_on_end = t_on+2e-9
alter @venable[pwl] = [ 0 $&vdd_level $&t_off $&vdd_level $&t_off_end 0 $&t_on 0 $&t_on_end $&vdd_level ]
save v(vin) v(vdd) v(en) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.in_on) v(xdut.ref_on) v(xdut.ped_on) v(xdut.h_on) v(xdut.a_on) v(xdut.b_on)
+ v(xdut.h_smp) v(xdut.a_smp) v(xdut.b_smp) v(xdut.cmp_on) v(xdut.cmp_rst) v(xdut.cmp_strobe)
tran 2n $&t_stop
linearize
set wr_singlescale
set wr_vecnames
wrdata enable.dat v(vin) v(vdd) v(en) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.in_on) v(xdut.ref_on) v(xdut.ped_on) v(xdut.h_on) v(xdut.a_on) v(xdut.b_on)
+ v(xdut.h_smp) v(xdut.a_smp) v(xdut.b_smp) v(xdut.cmp_on) v(xdut.cmp_rst) v(xdut.cmp_strobe)
echo $&conversions > enable_steps.txt
.endc
.end
