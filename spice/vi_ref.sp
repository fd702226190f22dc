.subckt vi_ref VDD VSS VREF RREF BUS VPARK REF_ON PED_ON VGR VCR VBP VBPC VBN VBNC
* Feedback to the non-inverting input, as in vi_in
xota VDD VSS RREF VREF VGR VBP VBPC VBN VBNC ota_fc
xarray VDD VSS VGR VCR RREF BUS VPARK REF_ON PED_ON ref_array
* VCR is VBPC under its own name for the cells. The 1 ohm stands for the metal
* strap, because SPICE cannot join two ports without an element.
rstrap VBPC VCR 1
.ends vi_ref
