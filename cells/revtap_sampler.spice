.subckt revtap_sampler VINP VINN TOPP TOPN SAMPLE VDDA VSSA

* predrivers
* GN and GP each sit one small inverter behind SAMPLE, so both opening edges start together.
XMA1 SAMPLEB SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on buf_2
XMA2 SAMPLEB SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ small load on buf_2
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

.ends
