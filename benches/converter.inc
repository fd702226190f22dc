* whole adc8 with its sequencer, reference, clock and reset, for conv and idd
* The deck gives the clock period (period) before this file, VIN at node insrc and its own
* control section.

* TIMING
* The first rising clock edge is at 125 ns and reset ends at 300 ns, so the first conversion
* starts at 375 ns with a 250 ns and with a 125 ns clock. Another period needs new values here.
.param conversion={40*period}
.param t_release=300n
.param t_first=375n
.param vref_level=0.64

* SEQUENCER MODEL
.model adc8_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc8_seq.vvp"]
.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp
.include $ROOT/spice/adc8_core.sp
.include $ROOT/spice/adc8.sp

* SUPPLY
vsupply vdd 0 {vdd}

* STIMULUS
* The reset pulse starts high so the sequencer sees a falling edge after time zero.
rinput insrc vin 1k
vreference refsrc 0 {vref_level}
rreference refsrc vref 1k
vclock clksrc 0 pulse(0 {vdd} 125n 2n 2n {period/2-2n} {period})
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
