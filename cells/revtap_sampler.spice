.subckt revtap_sampler VINP VINN PGAP PGAN TOPP TOPN SAMPLE PGA_EN VDDA VSSA

* pair select
XMS1 PGA_EN_B PGA_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMS2 PGA_EN_B PGA_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size

* predrivers
* SAMPLE reaches only the pair that PGA_EN selects. The other pair's SAMPLEB stays high, which
* holds its NMOS gate and well at VSSA and its PMOS gate and well at VDDA.
* GN and GP each sit one small gate behind SAMPLE, so both opening edges start together.
XMA1 SAMPLEB SAMPLE STACK VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair pulls down as one 0.84 device
XMA3 STACK PGA_EN_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair pulls down as one 0.84 device
XMA2 SAMPLEB SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ small load on buf_2
XMA4 SAMPLEB PGA_EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ static input, sized as XMA2
XMB1 SAMPLED SAMPLEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tens of ps delay
XMB2 SAMPLED SAMPLEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ tens of ps delay

* gate drivers
* The output stages are deliberately weak so that the switches open on an edge of a few ns.
XMN1 GN SAMPLEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gn fall 1.8 ns, slow
XMN2 GN SAMPLEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closing edge, not critical
XMP1 GP SAMPLED VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing edge, not critical
XMP2 GP SAMPLED VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gp rise 3.3 ns, slow

* positive switch
* Ron peaks at 558 ohm near 0.85 V at slow, where both devices share the overdrive.
XSNP VINP GN TOPP BNP sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron 406 ohm at 0.35 v, slow
XSPP VINP GP TOPP BPP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ron 360 ohm at 1.35 v, slow

* positive wells
* The well-to-input switches sit in the switch wells themselves, so they follow the same body rule.
XWNP1 VINP GN BNP BNP sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWNP2 VINP GP BNP BPP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWNP3 BNP GP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l keeps hot leakage off the input
XWPP1 VINP GP BPP BPP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWPP2 VINP GN BPP BNP sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWPP3 BPP GN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l keeps hot leakage off the input

* negative switch
XSNN VINN GN TOPN BNN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron 406 ohm at 0.35 v, slow
XSPN VINN GP TOPN BPN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ron 360 ohm at 1.35 v, slow

* negative wells
XWNN1 VINN GN BNN BNN sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWNN2 VINN GP BNN BPN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWNN3 BNN GP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l keeps hot leakage off the input
XWPN1 VINN GP BPN BPN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWPN2 VINN GN BPN BNN sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWPN3 BPN GN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l keeps hot leakage off the input

* PGA pair predrivers
XMA1_PGA SAMPLEB_PGA SAMPLE STACK_PGA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMA1
XMA3_PGA STACK_PGA PGA_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMA3
XMA2_PGA SAMPLEB_PGA SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMA2
XMA4_PGA SAMPLEB_PGA PGA_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ static input, sized as XMA2
XMB1_PGA SAMPLED_PGA SAMPLEB_PGA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tens of ps delay
XMB2_PGA SAMPLED_PGA SAMPLEB_PGA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ tens of ps delay

* PGA pair gate drivers
XMN1_PGA GN_PGA SAMPLEB_PGA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gn fall 1.8 ns, slow
XMN2_PGA GN_PGA SAMPLEB_PGA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closing edge, not critical
XMP1_PGA GP_PGA SAMPLED_PGA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing edge, not critical
XMP2_PGA GP_PGA SAMPLED_PGA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gp rise 3.3 ns, slow

* PGA pair positive switch
XSNP_PGA PGAP GN_PGA TOPP BNP_PGA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron 406 ohm at 0.35 v, slow
XSPP_PGA PGAP GP_PGA TOPP BPP_PGA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ron 360 ohm at 1.35 v, slow

* PGA pair positive wells
XWNP1_PGA PGAP GN_PGA BNP_PGA BNP_PGA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWNP2_PGA PGAP GP_PGA BNP_PGA BPP_PGA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWNP3_PGA BNP_PGA GP_PGA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l keeps hot leakage off the input
XWPP1_PGA PGAP GP_PGA BPP_PGA BPP_PGA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWPP2_PGA PGAP GN_PGA BPP_PGA BNP_PGA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWPP3_PGA BPP_PGA GN_PGA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l keeps hot leakage off the input

* PGA pair negative switch
XSNN_PGA PGAN GN_PGA TOPN BNN_PGA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron 406 ohm at 0.35 v, slow
XSPN_PGA PGAN GP_PGA TOPN BPN_PGA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ron 360 ohm at 1.35 v, slow

* PGA pair negative wells
XWNN1_PGA PGAN GN_PGA BNN_PGA BNN_PGA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWNN2_PGA PGAN GP_PGA BNN_PGA BPN_PGA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWNN3_PGA BNN_PGA GP_PGA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l keeps hot leakage off the input
XWPN1_PGA PGAN GP_PGA BPN_PGA BPN_PGA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWPN2_PGA PGAN GN_PGA BPN_PGA BNN_PGA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well load only
XWPN3_PGA BPN_PGA GN_PGA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l keeps hot leakage off the input

.ends
