.subckt vi_in VDD VSS VIN RIN BUS VPARK IN_ON VBP VBPC VBN VBNC
* The top of R_in goes to the OTA's non-inverting input, because the pass
* device inverts: a rising RIN must raise the gate and cut the current.
xota VDD VSS RIN VIN G VBP VBPC VBN VBNC ota_fc
xmirror VDD VSS G VBPC RIN BUS VPARK IN_ON vi_in_mirror
.ends vi_in
