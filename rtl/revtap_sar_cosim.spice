* revtap_sar through d_cosim, with its bridges on VDDD

.subckt revtap_sar_cosim CLK RST_N EN TEST CMP SAMPLE CMP_EN DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0
+ EXT3 EXT2 EXT1 EXT0 BANK_UP BANK_DN DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DVALID DTAG1 DTAG0

* one threshold, so that a slow edge never passes an unknown state into the logic
abridge [CLK RST_N EN TEST CMP] [clk_d rst_n_d en_d test_d cmp_d] sar_in
.model sar_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

asar [clk_d rst_n_d en_d test_d cmp_d]
+ [sample_d cmp_en_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d ext3_d ext2_d ext1_d ext0_d
+ bank_up_d bank_dn_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ dvalid_d dtag1_d dtag0_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/revtap_sar.vvp"]

abridge_out [sample_d cmp_en_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d ext3_d ext2_d ext1_d
+ ext0_d bank_up_d bank_dn_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ dvalid_d dtag1_d dtag0_d]
+ [SAMPLE CMP_EN DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 EXT3 EXT2 EXT1 EXT0 BANK_UP BANK_DN
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DTAG1 DTAG0] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p

.ends revtap_sar_cosim
