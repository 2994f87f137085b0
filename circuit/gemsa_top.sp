* gemsa_top: GEMSA as delivered, the analog macro and its sequencer in d_cosim
.include gemsa_dac.sp

.subckt gemsa_top AVDD DVDD VSS VREFH VREFL IBIAS OUT CLK RST_N PD REFRESH
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 READY

* Analog macro. PD reaches it directly, so power-down acts without a clock.
xdac AVDD DVDD VSS VREFH VREFL IBIAS OUT PD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2 SB3 SB4 SOT SO0 SO1 SO2 SO3 SO4 AZ gemsa_dac

* Logic inputs, read at half DVDD
ain [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 REFRESH PD RST_N CLK]
+ [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 drefresh dpd drst_n dclk] gemsa_in
.model gemsa_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}

* Sequencer. The first node of a bracketed list is the vector's most significant bit.
aseq [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 drefresh dpd drst_n dclk]
+ [dready daz dsot dso4 dso3 dso2 dso1 dso0 dsbt dsb4 dsb3 dsb2 dsb1 dsb0 dsa4 dsa3 dsa2 dsa1 dsa0
+ dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16
+ dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] gemsa_seq
.model gemsa_seq d_cosim simulation="$ROOT/build/gemsa_seq_cosim.so"

* Logic output cells, 1 ns edges
aout [dready daz dsot dso4 dso3 dso2 dso1 dso0 dsbt dsb4 dsb3 dsb2 dsb1 dsb0 dsa4 dsa3 dsa2 dsa1 dsa0
+ dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16
+ dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0]
+ [ready_d az_d sot_d so4_d so3_d so2_d so1_d so0_d sbt_d sb4_d sb3_d sb2_d sb1_d sb0_d sa4_d sa3_d sa2_d sa1_d sa0_d
+ sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] gemsa_out
.model gemsa_out dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n

* Logic driver resistance
Rdrv_ready ready_d READY 1k
Rdrv_az az_d AZ 1k
Rdrv_sot sot_d SOT 1k
Rdrv_so0 so0_d SO0 1k
Rdrv_so1 so1_d SO1 1k
Rdrv_so2 so2_d SO2 1k
Rdrv_so3 so3_d SO3 1k
Rdrv_so4 so4_d SO4 1k
Rdrv_sbt sbt_d SBT 1k
Rdrv_sb0 sb0_d SB0 1k
Rdrv_sb1 sb1_d SB1 1k
Rdrv_sb2 sb2_d SB2 1k
Rdrv_sb3 sb3_d SB3 1k
Rdrv_sb4 sb4_d SB4 1k
Rdrv_sa0 sa0_d SA0 1k
Rdrv_sa1 sa1_d SA1 1k
Rdrv_sa2 sa2_d SA2 1k
Rdrv_sa3 sa3_d SA3 1k
Rdrv_sa4 sa4_d SA4 1k
Rdrv_sel0 sel0_d SEL0 1k
Rdrv_sel1 sel1_d SEL1 1k
Rdrv_sel2 sel2_d SEL2 1k
Rdrv_sel3 sel3_d SEL3 1k
Rdrv_sel4 sel4_d SEL4 1k
Rdrv_sel5 sel5_d SEL5 1k
Rdrv_sel6 sel6_d SEL6 1k
Rdrv_sel7 sel7_d SEL7 1k
Rdrv_sel8 sel8_d SEL8 1k
Rdrv_sel9 sel9_d SEL9 1k
Rdrv_sel10 sel10_d SEL10 1k
Rdrv_sel11 sel11_d SEL11 1k
Rdrv_sel12 sel12_d SEL12 1k
Rdrv_sel13 sel13_d SEL13 1k
Rdrv_sel14 sel14_d SEL14 1k
Rdrv_sel15 sel15_d SEL15 1k
Rdrv_sel16 sel16_d SEL16 1k
Rdrv_sel17 sel17_d SEL17 1k
Rdrv_sel18 sel18_d SEL18 1k
Rdrv_sel19 sel19_d SEL19 1k
Rdrv_sel20 sel20_d SEL20 1k
Rdrv_sel21 sel21_d SEL21 1k
Rdrv_sel22 sel22_d SEL22 1k
Rdrv_sel23 sel23_d SEL23 1k
Rdrv_sel24 sel24_d SEL24 1k
Rdrv_sel25 sel25_d SEL25 1k
Rdrv_sel26 sel26_d SEL26 1k
Rdrv_sel27 sel27_d SEL27 1k
Rdrv_sel28 sel28_d SEL28 1k
Rdrv_sel29 sel29_d SEL29 1k
Rdrv_sel30 sel30_d SEL30 1k
Rdrv_sel31 sel31_d SEL31 1k

* Estimated pin wire loads, not devices
Cw_clk CLK VSS 10f
Cw_ready READY VSS 10f
.ends gemsa_top
