adc8 conversion aborted by reset

* CLOCK
.param period=250n

.include $ROOT/benches/converter.inc

* PARAMETERS
* The second conversion is aborted in bit 4 P3, after the comparator is released and before
* its strobe, while A, B and I_ref are on BUS. The same input is converted before and after.
.param lsb=2.5m
.param v_zero=0.08
.param v_before={v_zero+100.5*lsb}
.param v_aborted={v_zero+230.5*lsb}
.param t_abort={t_first+conversion+18*period+60n}
.param t_back={t_abort+1.015u}
.param conversions=3
.param t_step={t_first-1u}
.param t_stop={t_back+period+9.5u}
.csparam t_stop={t_stop}
.csparam t_release={t_release}
.csparam t_abort={t_abort}
.csparam t_back={t_back}
.csparam vdd_level={vdd}
.csparam conversions={conversions}

* STIMULUS
vstair insrc 0 pwl(0 {v_before}
+ {t_step+conversion} {v_before} {t_step+conversion+100n} {v_aborted}
+ {t_abort+300n} {v_aborted} {t_abort+400n} {v_before})

* CONTROL
* The shared set-up gives only the power-up reset, so a second pulse is added here.
.control
set num_threads=1
let t_release_end = t_release+2e-9
let t_abort_end = t_abort+2e-9
let t_back_end = t_back+2e-9
alter @vreset[pwl] = [ 0 $&vdd_level 5e-9 $&vdd_level 7e-9 0 $&t_release 0 $&t_release_end $&vdd_level $&t_abort $&vdd_level $&t_abort_end 0 $&t_back 0 $&t_back_end $&vdd_level ]
save v(vin) v(vdd) v(rst_n) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.in_on) v(xdut.ref_on) v(xdut.ped_on) v(xdut.h_on) v(xdut.a_on) v(xdut.b_on)
+ v(xdut.h_smp) v(xdut.a_smp) v(xdut.b_smp) v(xdut.cmp_on) v(xdut.cmp_rst) v(xdut.cmp_strobe)
tran 2n $&t_stop
linearize
set wr_singlescale
set wr_vecnames
wrdata abort.dat v(vin) v(vdd) v(rst_n) v(start) v(done) v(sout) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.in_on) v(xdut.ref_on) v(xdut.ped_on) v(xdut.h_on) v(xdut.a_on) v(xdut.b_on)
+ v(xdut.h_smp) v(xdut.a_smp) v(xdut.b_smp) v(xdut.cmp_on) v(xdut.cmp_rst) v(xdut.cmp_strobe)
echo $&conversions > abort_steps.txt
.endc
.end
