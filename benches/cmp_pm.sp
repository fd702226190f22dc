adc8 comparator input loop gain with the bus load

* OPTIONS
.options reltol=1e-4

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS FIXTURES
* One n-unit stands in for the bias loop.
ibn vdd vbn 5u
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STIMULUS
* Compare-phase state right after the reset is released, with the strobe still low.
vcmp_on cmp_on 0 {vdd}
vcmp_rst cmp_rst 0 0
vcmp_strobe cmp_strobe 0 0

* DEVICE UNDER TEST
* the loop is broken at the comparator's input pin by a series injection
vinject bus cmpin dc 0 ac 1
xcmp vdd 0 cmpin cmp_on cmp_rst cmp_strobe out vbn comp

* LOAD
* A held cell's gate has no DC path, so an operating point cannot hold a sampled state.
* The cells are therefore their estimated IO capacitance: A and B on the bus at 70 fF each,
* H parked at 5 fF. The three source outputs and the bus wiring are estimates as well.
ccells bus 0 145f
csources bus 0 45f
cbus bus 0 60f
xmlp outb out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout out 0 5f

* CONTROL
.control
set num_threads=1
save v(bus) v(cmpin) i(vinject)
op
let i_in_ua = -i(vinject)*1e6
echo "input current at the operating point: $&i_in_ua uA"
ac dec 40 100k 10g
let loop = -v(bus)/v(cmpin)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=1
if f_cross > 0
  meas ac phase_cross find loop_phase at=f_cross
  let pm_deg = 180 + phase_cross
  echo "pm_deg = $&pm_deg"
  let f_cross_mhz = f_cross/1e6
  echo "crossover at $&f_cross_mhz MHz"
else
  echo "cmp_pm: the loop gain never crosses 0 dB"
end
.endc
.end
