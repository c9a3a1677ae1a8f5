.subckt revtap_core TOPP TOPN CLK CMP_EN CMP EXT3 EXT2 EXT1 EXT0 BEP BEN MID VREFP VREFN VDDA VSSA
xcomparator TOPP TOPN CLK CMP_EN CMP VDDA VSSA revtap_core_comparator
xtaps EXT3 EXT2 EXT1 EXT0 BEP BEN t1 MID t3 VREFP VREFN VDDA VSSA revtap_core_taps
.ends revtap_core

.subckt revtap_core_comparator TOPP TOPN CLK CMP_EN CMP VDDA VSSA

* strobe, high while CLK is low and CMP_EN is high
XMenn en_b CMP_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum size
XMenp en_b CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum size
XMnorn1 strobe_raw CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, about 100 ps edge
XMnorn2 strobe_raw en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, about 100 ps edge
XMnorp1 nor_stack CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, twice the inverter width
XMnorp2 strobe_raw en_b nor_stack VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, twice the inverter width
XMsbn strobe_b strobe_raw VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the second-stage tail
XMsbp strobe_b strobe_raw VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the second-stage tail
XMsn strobe strobe_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives tail and precharge gates
XMsp strobe strobe_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail and precharge gates

* first stage, integrates the input difference on di_p and di_n
XM1 di_p TOPP tail VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/id 18 at 17 ua each, wide for offset
XM2 di_n TOPN tail VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/id 18 at 17 ua each, wide for offset
XMtail tail strobe VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 35 ua while strobed, sets the integration rate
XMpre1 di_p strobe VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, settles in a few ns
XMpre2 di_n strobe VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, settles in a few ns
XCint1 di_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 ff, slows di for gain before the latch
XCint2 di_n VSSA sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 ff, slows di for gain before the latch

* second stage and latch, outputs held low during reset
XMr1 outp di_p VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset and input, released as di falls
XMr2 outn di_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset and input, released as di falls
XMln1 outp outn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, 9 mV sigma before first-stage gain
XMln2 outn outp VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, 9 mV sigma before first-stage gain
XMlp1 outp outn latch_top VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
XMlp2 outn outp latch_top VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
XMtail2 latch_top strobe_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ clocked tail, sub-ns regeneration

* set-reset latch holds the decision through the reset phase
XMqn1 q outn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2
XMqn2 q q_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2
XMqp1 q_stack outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2
XMqp2 q q_b q_stack VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2
XMqbn1 q_b outp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2
XMqbn2 q_b q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2
XMqbp1 qb_stack outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2
XMqbp2 q_b q qb_stack VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2
XMon CMP q_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output, drives buf_1 and wire
XMop CMP q_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, drives buf_1 and wire
* dummy output stage keeps the two latch nodes equally loaded
XMdn q_dummy q VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load match
XMdp q_dummy q VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load match
.ends revtap_core_comparator

.subckt revtap_core_taps EXT3 EXT2 EXT1 EXT0 BEP BEN T1 MID T3 VREFP VREFN VDDA VSSA

* reference string, four segments of four units, a dummy at each end
XRd1 VSSA VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ dummy, matches the end unit's neighbours
XRs1 VREFP t3_a VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs2 t3_a t3_b VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs3 t3_b t3_c VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs4 t3_c T3 VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs5 T3 mid_a VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs6 mid_a mid_b VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs7 mid_b mid_c VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs8 mid_c MID VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs9 MID t1_a VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs10 t1_a t1_b VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs11 t1_b t1_c VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs12 t1_c T1 VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs13 T1 vn_a VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs14 vn_a vn_b VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs15 vn_b vn_c VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRs16 vn_c VREFN VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kohm, 16 in series keep the string near 1.8 ua
XRd2 VSSA VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ dummy, matches the end unit's neighbours

* select drivers, both polarities on VDDA
XD0 EXT0 sel0 sel0_b VDDA VSSA revtap_core_driver
XD1 EXT1 sel1 sel1_b VDDA VSSA revtap_core_driver
XD2 EXT2 sel2 sel2_b VDDA VSSA revtap_core_driver
XD3 EXT3 sel3 sel3_b VDDA VSSA revtap_core_driver

* tap switches
XMref_p BEP sel0_b VREFP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ r_on about 1 kohm at 1.35 V, slow
XMref_n BEN sel0 VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ r_on about 1 kohm at 0.35 V, slow
XSp1 T3 BEP sel1 sel1_b VDDA VSSA revtap_core_switch
XSp2 MID BEP sel2 sel2_b VDDA VSSA revtap_core_switch
XSp3 T1 BEP sel3 sel3_b VDDA VSSA revtap_core_switch
XSn1 T1 BEN sel1 sel1_b VDDA VSSA revtap_core_switch
XSn2 MID BEN sel2 sel2_b VDDA VSSA revtap_core_switch
XSn3 T3 BEN sel3 sel3_b VDDA VSSA revtap_core_switch
.ends revtap_core_taps

.subckt revtap_core_driver EXT SEL SEL_B VDDA VSSA
XMn1 SEL_B EXT VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level restore onto VDDA
XMp1 SEL_B EXT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level restore onto VDDA
XMn2 SEL SEL_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates
XMp2 SEL SEL_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
.ends revtap_core_driver

* A is the tap or MID. The wells sit at the rails, so no junction toward A or Y is ever
* forward biased, at the cost of body effect that the unit load tolerates.
.subckt revtap_core_switch A Y SEL SEL_B VDDA VSSA
XMn Y SEL A VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, carries T1 and MID at slow
XMp Y SEL_B A VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, carries T3 and MID at slow
.ends revtap_core_switch
