.subckt revtap VINP VINN VREFP VREFN VDDA VSSA VDDD VSSD CLK RST_N EN TEST PGA_EN GAIN1 GAIN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DTAG1 DTAG0

* logic
xsar CLK RST_N EN TEST cmp_logic sample_logic cmp_en_logic dac7_logic dac6_logic dac5_logic dac4_logic dac3_logic dac2_logic dac1_logic dac0_logic ext3_logic ext2_logic ext1_logic ext0_logic bank_up_logic bank_dn_logic
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DTAG1 DTAG0 revtap_sar_cosim

* logic to analog, one kit buffer a net
xbuf_sample sample_logic VSSD VSSD VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
xbuf_cmp_en cmp_en_logic VSSD VSSD VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_2
xbuf_dac7 dac7_logic VSSD VSSD VDDD VDDD DAC7 sky130_fd_sc_hd__buf_2
xbuf_dac6 dac6_logic VSSD VSSD VDDD VDDD DAC6 sky130_fd_sc_hd__buf_2
xbuf_dac5 dac5_logic VSSD VSSD VDDD VDDD DAC5 sky130_fd_sc_hd__buf_2
xbuf_dac4 dac4_logic VSSD VSSD VDDD VDDD DAC4 sky130_fd_sc_hd__buf_2
xbuf_dac3 dac3_logic VSSD VSSD VDDD VDDD DAC3 sky130_fd_sc_hd__buf_2
xbuf_dac2 dac2_logic VSSD VSSD VDDD VDDD DAC2 sky130_fd_sc_hd__buf_2
xbuf_dac1 dac1_logic VSSD VSSD VDDD VDDD DAC1 sky130_fd_sc_hd__buf_2
xbuf_dac0 dac0_logic VSSD VSSD VDDD VDDD DAC0 sky130_fd_sc_hd__buf_2
xbuf_ext3 ext3_logic VSSD VSSD VDDD VDDD EXT3 sky130_fd_sc_hd__buf_2
xbuf_ext2 ext2_logic VSSD VSSD VDDD VDDD EXT2 sky130_fd_sc_hd__buf_2
xbuf_ext1 ext1_logic VSSD VSSD VDDD VDDD EXT1 sky130_fd_sc_hd__buf_2
xbuf_ext0 ext0_logic VSSD VSSD VDDD VDDD EXT0 sky130_fd_sc_hd__buf_2
xbuf_bank_up bank_up_logic VSSD VSSD VDDD VDDD BANK_UP sky130_fd_sc_hd__buf_2
xbuf_bank_dn bank_dn_logic VSSD VSSD VDDD VDDD BANK_DN sky130_fd_sc_hd__buf_2

* decision into the logic, same sense
xbuf_cmp CMP VSSD VSSD VDDD VDDD cmp_logic sky130_fd_sc_hd__buf_1

* static pins to the PGA and the sampler
xbuf_pga_en PGA_EN VSSD VSSD VDDD VDDD PGA_EN_A sky130_fd_sc_hd__buf_2
xbuf_gain1 GAIN1 VSSD VSSD VDDD VDDD GAIN1_A sky130_fd_sc_hd__buf_2
xbuf_gain0 GAIN0 VSSD VSSD VDDD VDDD GAIN0_A sky130_fd_sc_hd__buf_2

* analog
xpga VINP VINN PGAP PGAN PGA_EN_A GAIN1_A GAIN0_A MID VDDA VSSA revtap_pga
xsampler VINP VINN PGAP PGAN TOPP TOPN SAMPLE PGA_EN_A VDDA VSSA revtap_sampler
xdrivers DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 BANK_UP BANK_DN BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BTP2 BTP4 BTN2 BTN4 MID VREFP VREFN VDDA VSSA revtap_drivers
xcdacp TOPP BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BEP BTP2 BTP4 revtap_cdac
xcdacn TOPN BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BEN BTN2 BTN4 revtap_cdac
xcore TOPP TOPN CLK CMP_EN CMP EXT3 EXT2 EXT1 EXT0 BEP BEN MID VREFP VREFN VDDA VSSA revtap_core

.ends revtap
