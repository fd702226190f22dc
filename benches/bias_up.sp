bias_up: start-up of the constant-gm bias from three dead states

* OPTIONS
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e12

* SUPPLY
* A: 5 us ramp from 0. B: supply up, bias lines held dead until 1 us.
* C: 10 ms ramp from 0.
vdda VDDA 0 pwl(0 0 5u {vdd})
vddb VDDB 0 {vdd}
vddc VDDC 0 pwl(0 0 10m {vdd})
vss VSS 0 0

* STIMULUS
vhold HOLD 0 pwl(0 1 1u 1 1.002u 0)
shp VBPB VDDB HOLD 0 release
shn VBNB VSS HOLD 0 release

* DEVICE UNDER TEST
xa VDDA VSS VBPA VBPCA VBNA VBNCA bias
xb VDDB VSS VBPB VBPCB VBNB VBNCB bias
xc VDDC VSS VBPC VBPCC VBNC VBNCC bias

* LOAD
* One cascoded n-unit and one cascoded p-unit on each bias, as every block uses them
xna1 NDA VBNA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna2 NCA VBNCA NDA VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vina VDDA NCA 0
xpa1 PDA VBPA VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpa2 PCA VBPCA PDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vipa PCA LOADA 0
rla LOADA 0 100k
xnb1 NDB VBNB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 NCB VBNCB NDB VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vinb VDDB NCB 0
xpb1 PDB VBPB VDDB VDDB sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb2 PCB VBPCB PDB VDDB sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vipb PCB LOADB 0
rlb LOADB 0 100k
xnc1 NDC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 NCC VBNCC NDC VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vinc VDDC NCC 0
xpc1 PDC VBPC VDDC VDDC sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 PCC VBPCC PDC VDDC sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vipc PCC LOADC 0
rlc LOADC 0 100k

* CONTROL
* A probe that never comes within 2% of its final value, or ends under 1 uA,
* is a failed start and leaves its case without a figure. A case whose currents
* settle before its supply is final counts as 0 us.
.control
set num_threads=1
save i(vina) i(vipa) i(vinb) i(vipb) i(vinc) i(vipc) i(vddb) vbpb vbpcb vbnb vbncb

* STARTS A AND B
tran 5n 40u 0 20n
let last = length(time) - 1
let vbn_v = v(vbnb)[last]
let vbnc_v = v(vbncb)[last]
let vbp_v = v(vbpb)[last]
let vbpc_v = v(vbpcb)[last]
let unit_n_ua = i(vinb)[last]*1e6
let unit_p_ua = i(vipb)[last]*1e6
let idd_bias_ua = (-i(vddb)[last] - i(vinb)[last] - i(vipb)[last])*1e6
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "idd_bias_ua = $&idd_bias_ua"

let t_a = 0
let ok_a = 1
foreach probe vina vipa
  let final = i($probe)[last]
  let err = abs(i($probe)/max(final, 1p) - 1)
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if final < 1u or tlast < 0
    let ok_a = 0
  end
  let t_a = max(t_a, tlast - 5u)
end

let t_b = 0
let ok_b = 1
foreach probe vinb vipb
  let final = i($probe)[last]
  let err = abs(i($probe)/max(final, 1p) - 1)
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if final < 1u or tlast < 0
    let ok_b = 0
  end
  let t_b = max(t_b, tlast - 1.002u)
end

* START C
tran 1u 10.1m 0 1u
let last = length(time) - 1
let t_c = 0
let ok_c = 1
foreach probe vinc vipc
  let final = i($probe)[last]
  let err = abs(i($probe)/max(final, 1p) - 1)
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if final < 1u or tlast < 0
    let ok_c = 0
  end
  let t_c = max(t_c, tlast - 10m)
end

* FIGURES
let t_ramp5us_us = tran1.t_a*1e6
let t_forced_us = tran1.t_b*1e6
let t_ramp10ms_us = t_c*1e6
let t_us = max(t_ramp5us_us, max(t_forced_us, t_ramp10ms_us))
if tran1.ok_a = 1
  echo "t_ramp5us_us = $&t_ramp5us_us"
end
if tran1.ok_b = 1
  echo "t_forced_us = $&t_forced_us"
end
if ok_c = 1
  echo "t_ramp10ms_us = $&t_ramp10ms_us"
end
if tran1.ok_a + tran1.ok_b + ok_c = 3
  echo "t_us = $&t_us"
end
.endc
.end
