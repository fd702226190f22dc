cmp_pm: the comparator input stage's own loop gain at its trip node, by Middlebrook injection

* The input stage's loop runs from X (the input) through MA to the trip node Y and back to X
* through RF, CF and the two followers MCN and MCP. The Makefile writes comp_open, the same
* leaf with Y split: YD is MA's drain with the four load devices and CY, and Y is everything
* that the trip node drives. The loop is opened between them with a series voltage and a shunt
* current (Middlebrook's double injection), which is exact whatever the two impedances are.
*
* Which device closes the loop depends on the current in the input: RF at zero, a follower's
* transconductance once a few uA flow (MCN for current drawn out of the input, MCP for current
* sourced into it). Every compare phase carries I_ref - 2r, anywhere within +-I_ref, so the
* loop is measured at 0, +-1, +-2, +-3, +-5, +-10 uA and +-I_ref, each with the bus at its
* lower and upper estimate, and the worst margin is the figure. A large current sourced into
* the input drives MA toward triode at ss_cold; the loop gain then stays below unity at every
* frequency, so the case has no crossover and is printed as such, not as a margin. A case with
* a crossover that is not a single one, or of a positive-feedback loop, gives no figure.
*
* comp_open is written from the comparator's schematic netlist, which is what signoff
* simulates as long as the comparator is not drawn.

* Leaves. signoff drops the include of any leaf that it supplies itself.
.include $ROOT/build/sim/bias.spice
.include $ROOT/build/sim/comp.spice

* OPENED COMPARATOR
.include $ROOT/build/sim/comp_open.spice

* SUPPLY
vdd vdd 0 {vdd}

* I_REF AT THE CORNER
* 0.64 V across a 25 kOhm res_high_po of the core's size gives the corner's I_ref, which sets
* the largest input current of a compare phase.
vscale scale_top 0 0.64
vref_meter scale_top scale_mid 0
xrscale scale_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=108

* STATE
* Compare phase after the reset is released, strobe still low.
vcmp_on cmp_on 0 {vdd}
vcmp_rst cmp_rst 0 0
vcmp_strobe cmp_strobe 0 0

* TWO COPIES
* Copy 1 takes the series voltage, copy 2 the shunt current, so that one AC analysis gives
* both ratios. Each copy has its own bias leaf, so no injection reaches the other copy.
.subckt cmp_pm_copy vdd cmp_on cmp_rst cmp_strobe y yd bus
* the product's bias leaf, its VBN line on the comparator as in the core
xbias vdd 0 vbp vbpc vbn vbnc bias
cvbn vbn 0 100f
xcmp vdd 0 bus cmp_on cmp_rst cmp_strobe out vbn yd y comp_open
* the comparator's output drives a minimum inverter, as in the core
xmlp outb out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout out 0 5f
.ends

* DEVICE UNDER TEST
* vinj1 is in series between YD and Y; iinj2 is a shunt current into Y, with vinj2 at zero
* in series as the meter of the current that returns into YD.
x1 vdd cmp_on cmp_rst cmp_strobe y1 yd1 bus1 cmp_pm_copy
vinj1 y1 yd1 dc 0 ac 1
x2 vdd cmp_on cmp_rst cmp_strobe y2 yd2 bus2 cmp_pm_copy
vinj2 y2 yd2 dc 0
iinj2 0 y2 dc 0 ac 1

* INPUT CURRENT AND BUS LOAD
* Positive current is sourced into the input. The bus is A's and B's outputs, the reference
* and input sources' switches and the wiring: 0.25 pF at the lower estimate (the cells' and
* sources' IO capacitance), 0.8 pF at the upper one (the charge that the bus takes at the start
* of a compare phase in converter runs gives 0.55 to 0.8 pF).
iin1 0 bus1 dc 0
cbus1 bus1 0 0.25p
iin2 0 bus2 dc 0
cbus2 bus2 0 0.25p

* CONTROL
.control
set num_threads=1
save y1 yd1 i(vinj2) i(vref_meter)
op
let i_ref = i(vref_meter)
let i_ref_ua = i_ref*1e6
echo "i_ref_ua = $&i_ref_ua"

* Loop state lives in shell variables, which every plot sees; each AC analysis makes a new plot.
* Input currents are in uA; 100 and -100 stand for +I_ref and -I_ref.
set iref = $&i_ref
set pm_worst = 1000
set cur_worst = 0
set bus_worst = 0
set failures = 0
set cases = 0
foreach c_bus 0.25e-12 0.8e-12
  alter cbus1 = $c_bus
  alter cbus2 = $c_bus
  foreach cur 0 1 -1 2 -2 3 -3 5 -5 10 -10 100 -100
    let i_case = $cur*1e-6
    if $cur > 50
      let i_case = $iref
    end
    if $cur < -50
      let i_case = -$iref
    end
    let i_case_ua = i_case*1e6
    set i_ua = $&i_case_ua
    alter iin1 dc = $&i_case
    alter iin2 dc = $&i_case
    ac dec 40 10k 10g
    let tv = -v(yd1)/v(y1)
    let ti = i(vinj2)/(1 - i(vinj2))
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_ph = 180/pi*cph(loop)
    let above = loop_mag gt 1
    let points = length(above)
    let steps = above[1,points-1] - above[0,points-2]
    let crossings = mean(abs(steps))*(points - 1)
    let dc_gain_db = db(loop_mag[0])
    let dc_phase = loop_ph[0]
    let c_bus_pf = $c_bus*1e12
    let count = $cases + 1
    set cases = $&count
    let peak = vecmax(loop_mag)
    if peak < 1
      echo "case $i_ua uA, $&c_bus_pf pF: loop gain below unity at every frequency (stage saturated)"
    else
    if abs(crossings - 1) > 0.5 | dc_gain_db < 0 | abs(dc_phase) > 90
      echo "case $i_ua uA, $&c_bus_pf pF: not one unity crossing of a negative-feedback loop"
      let count = $failures + 1
      set failures = $&count
    else
      meas ac ugf when loop_mag=1 fall=1
      meas ac ph_ugf find loop_ph when loop_mag=1 fall=1
      let pm = 180 + ph_ugf
      let ugf_mhz = ugf/1e6
      echo "case $i_ua uA, $&c_bus_pf pF: pm $&pm deg at $&ugf_mhz MHz, loop gain $&dc_gain_db dB"
      if pm < $pm_worst
        set pm_worst = $&pm
        set cur_worst = $i_ua
        set bus_worst = $&c_bus_pf
      end
    end
    end
  end
end

echo "cases = $cases"
if $failures > 0
  echo "cmp_pm: $failures cases without one unity crossing, no figure"
else
  echo "pm_deg = $pm_worst"
  echo "pm_worst_current_ua = $cur_worst"
  echo "pm_worst_bus_pf = $bus_worst"
end
.endc
.end
