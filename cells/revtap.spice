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
xcdacp TOPP BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BEP BTP2 BTP4 VSSA revtap_cdac
xcdacn TOPN BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BEN BTN2 BTN4 VSSA revtap_cdac
xcore TOPP TOPN CLK CMP_EN CMP EXT3 EXT2 EXT1 EXT0 BEP BEN MID VREFP VREFN VDDA VSSA revtap_core

* wiring between blocks
* No top level is drawn, so each line between blocks is an estimated load to VSSA. The arrays
* sit either side of the core and the sampler, with the drivers below them.
ctopp_line TOPP VSSA 6f $ about 60 um of met3 from the array's top spine to the comparator and the sampler
ctopn_line TOPN VSSA 6f $ the same length as TOPP
cbep_line BEP VSSA 5f $ about 80 um of met2 from the core's taps to the array
cben_line BEN VSSA 5f $ as BEP
cbp7_line BP7 VSSA 5f $ about 80 um of met2 from the drivers with its neighbours
cbp6_line BP6 VSSA 5f $ as BP7
cbp5_line BP5 VSSA 5f $ as BP7
cbp4_line BP4 VSSA 5f $ as BP7
cbp3_line BP3 VSSA 5f $ as BP7
cbp2_line BP2 VSSA 5f $ as BP7
cbp1_line BP1 VSSA 5f $ as BP7
cbp0_line BP0 VSSA 5f $ as BP7
cbtp2_line BTP2 VSSA 5f $ as BP7
cbtp4_line BTP4 VSSA 5f $ as BP7
cbn7_line BN7 VSSA 5f $ as BP7
cbn6_line BN6 VSSA 5f $ as BP7
cbn5_line BN5 VSSA 5f $ as BP7
cbn4_line BN4 VSSA 5f $ as BP7
cbn3_line BN3 VSSA 5f $ as BP7
cbn2_line BN2 VSSA 5f $ as BP7
cbn1_line BN1 VSSA 5f $ as BP7
cbn0_line BN0 VSSA 5f $ as BP7
cbtn2_line BTN2 VSSA 5f $ as BP7
cbtn4_line BTN4 VSSA 5f $ as BP7

.ends revtap
