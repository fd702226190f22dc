* adc8 analog core: both V-I converters, three memory cells, comparator, park and bias on one BUS
* CMPIN is the comparator's input. The converter ties it to BUS, and benches may put a probe between.

.subckt adc8_core VDD VSS VIN VREF BUS CMPIN
+ IN_ON REF_ON PED_ON H_ON A_ON B_ON H_SMP A_SMP B_SMP CMP_ON CMP_RST CMP_STROBE CMP

* BIAS AND RESISTORS
xbias VDD VSS VBP VBPC VBN VBNC bias
xres VSS RIN RREF res_pair

* V-I CONVERTERS
xvin VDD VSS VIN RIN BUS VPARK IN_ON VBP VBPC VBN VBNC vi_in
xvref VDD VSS VREF RREF BUS VPARK REF_ON PED_ON VGR VCR VBP VBPC VBN VBNC vi_ref

* MEMORY CELLS
xh VDD VSS BUS VPARK H_ON H_SMP VGR VCR VBN si_cell
xa VDD VSS BUS VPARK A_ON A_SMP VGR VCR VBN si_cell
xb VDD VSS BUS VPARK B_ON B_SMP VGR VCR VBN si_cell

* COMPARATOR AND PARKING NODE
xcmp VDD VSS CMPIN CMP_ON CMP_RST CMP_STROBE CMP VBN comp
xpark VDD VSS VPARK VBN park

* WIRE LOADS
* Estimated routing between the blocks, before layout.
cbus BUS VSS 60f
cpark VPARK VSS 60f
cgr VGR VSS 40f
ccr VCR VSS 40f
.ends adc8_core
