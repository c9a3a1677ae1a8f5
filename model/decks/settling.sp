revtap model: settling of the DAC bottom plates, the extension unit and the test bank

.include HEADER
.include NETLIST
.include KIT_CELLS

.param vcm=0.85

* supplies and references through 100 ohm
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* inputs at the common mode through 1 kohm, held from 50 ns
vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k
vsample sample_in 0 PWL(0 {vddd} 50n {vddd} 50.1n 0)

* every DAC bit leaves the sampling pattern at 150 ns, and bit 4 alone returns at 400 ns
vdac7 dac7_in 0 PWL(0 {vddd} 150n {vddd} 150.1n 0)
vdac6 dac6_in 0 PWL(0 0 150n 0 150.1n {vddd})
vdac5 dac5_in 0 PWL(0 0 150n 0 150.1n {vddd})
vdac4 dac4_in 0 PWL(0 0 150n 0 150.1n {vddd})
vdac3 dac3_in 0 PWL(0 0 150n 0 150.1n {vddd})
vdac2 dac2_in 0 PWL(0 0 150n 0 150.1n {vddd} 400n {vddd} 400.1n 0)
vdac1 dac1_in 0 PWL(0 0 150n 0 150.1n {vddd})
vdac0 dac0_in 0 PWL(0 0 150n 0 150.1n {vddd})

* extension code 0 until 900 ns, then code 2 (both units to MID)
vext0 ext0_in 0 PWL(0 {vddd} 900n {vddd} 900.1n 0)
vext2 ext2_in 0 PWL(0 0 900n 0 900.1n {vddd})

* logic through kit buffers, bank at MID, comparator idle
xbuf_sample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xbuf_dac7 dac7_in 0 0 vddd vddd dac7 sky130_fd_sc_hd__buf_2
xbuf_dac6 dac6_in 0 0 vddd vddd dac6 sky130_fd_sc_hd__buf_2
xbuf_dac5 dac5_in 0 0 vddd vddd dac5 sky130_fd_sc_hd__buf_2
xbuf_dac4 dac4_in 0 0 vddd vddd dac4 sky130_fd_sc_hd__buf_2
xbuf_dac3 dac3_in 0 0 vddd vddd dac3 sky130_fd_sc_hd__buf_2
xbuf_dac2 dac2_in 0 0 vddd vddd dac2 sky130_fd_sc_hd__buf_2
xbuf_dac1 dac1_in 0 0 vddd vddd dac1 sky130_fd_sc_hd__buf_2
xbuf_dac0 dac0_in 0 0 vddd vddd dac0 sky130_fd_sc_hd__buf_2
xbuf_bank_up 0 0 0 vddd vddd bank_up sky130_fd_sc_hd__buf_2
xbuf_bank_dn 0 0 0 vddd vddd bank_dn sky130_fd_sc_hd__buf_2
xbuf_ext0 ext0_in 0 0 vddd vddd ext0 sky130_fd_sc_hd__buf_2
xbuf_ext1 0 0 0 vddd vddd ext1 sky130_fd_sc_hd__buf_2
xbuf_ext2 ext2_in 0 0 vddd vddd ext2 sky130_fd_sc_hd__buf_2
xbuf_ext3 0 0 0 vddd vddd ext3 sky130_fd_sc_hd__buf_2
xbuf_cmp_en 0 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2
vclk clk_src 0 {vddd}
rclk clk_src clk 50

* A 1 V step through 100 fF on each top plate at 650 ns kicks the bank in common mode, which the
* complementary drivers never do once the sampler is open.
vkick kick 0 PWL(0 0 650n 0 651n 1)
ckickp kick topp 100f
ckickn kick topn 100f

xsampler vinp vinn vinp vinn topp topn sample 0 vdda 0 revtap_sampler
xdrivers dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 bank_up bank_dn
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ btp2 btp4 btn2 btn4 mid vrefp vrefn vdda 0 revtap_drivers
xcdac_p topp bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bep btp2 btp4 0 revtap_cdac
xcdac_n topn bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 ben btn2 btn4 0 revtap_cdac
xcore topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core
xbuf_cmp cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_1

.control
set wr_vecnames
set wr_singlescale
save topp topn mid btp4 btn4 bep ben bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
tran 0.1n 1.03u 0 0.5n
wrdata settling.data topp topn mid btp4 btn4 bep ben bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
.endc

.end
