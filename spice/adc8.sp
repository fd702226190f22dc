* adc8 converter: analog core and its sequencer
* The sequencer runs in d_cosim under Icarus. Its model line, adc8_seq_model, is given by the deck
* because the compiled sequencer's path belongs to the run.

.subckt adc8 VDD VSS VIN VREF CLK RST_N EN
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 SOUT DONE SAMPLE START

xcore VDD VSS VIN VREF BUS BUS
+ IN_ON REF_ON PED_ON H_ON A_ON B_ON H_SMP A_SMP B_SMP CMP_ON CMP_RST CMP_STROBE CMP adc8_core

* INPUT BRIDGES
ain [CLK RST_N EN CMP] [clk_d rst_n_d en_d cmp_d] adc8_in_bridge

* SEQUENCER
aseq [clk_d rst_n_d en_d cmp_d]
+ [in_on_d ref_on_d ped_on_d h_on_d a_on_d b_on_d h_smp_d a_smp_d b_smp_d
+  cmp_on_d cmp_rst_d cmp_strobe_d
+  dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  sout_d done_d sample_d start_d] adc8_seq_model

* OUTPUT BRIDGES
* They drive the leaves' own input inverters with 2 ns edges.
aout [in_on_d ref_on_d ped_on_d h_on_d a_on_d b_on_d h_smp_d a_smp_d b_smp_d
+  cmp_on_d cmp_rst_d cmp_strobe_d
+  dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  sout_d done_d sample_d start_d]
+ [IN_ON REF_ON PED_ON H_ON A_ON B_ON H_SMP A_SMP B_SMP CMP_ON CMP_RST CMP_STROBE
+  DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 SOUT DONE SAMPLE START] adc8_out_bridge

.model adc8_in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.5n fall_delay=0.5n
.model adc8_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends adc8
