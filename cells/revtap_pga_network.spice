.subckt revtap_pga_network VINP VINN SUMP SUMN OUTP OUTN EN GAIN1 GAIN0 MID VDDA VSSA

* inverted inputs
XIENN en_b EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
XIENP en_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XIONN feedback_on en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
XIONP feedback_on en_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XIG1N gain1_b GAIN1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
XIG1P gain1_b GAIN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XIG0N gain0_b GAIN0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
XIG0P gain0_b GAIN0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size

* 0 dB on code 00
XS0N1 select_0db_b EN stack_0db_1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, series stack
XS0N2 stack_0db_1 gain1_b stack_0db_2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, series stack
XS0N3 stack_0db_2 gain0_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, series stack
XS0P1 select_0db_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XS0P2 select_0db_b gain1_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XS0P3 select_0db_b gain0_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XI0N select_0db select_0db_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
XI0P select_0db select_0db_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size

* 6 dB on code 01
XS6N1 select_6db_b EN stack_6db_1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, series stack
XS6N2 stack_6db_1 gain1_b stack_6db_2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, series stack
XS6N3 stack_6db_2 GAIN0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, series stack
XS6P1 select_6db_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XS6P2 select_6db_b gain1_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XS6P3 select_6db_b GAIN0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XI6N select_6db select_6db_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
XI6P select_6db select_6db_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size

* 12 dB on codes 10 and 11
XS12N1 select_12db_b EN stack_12db_1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, series stack
XS12N2 stack_12db_1 GAIN1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, series stack
XS12P1 select_12db_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XS12P2 select_12db_b GAIN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size
XI12N select_12db select_12db_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
XI12P select_12db select_12db_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum size

* P side input branches
* Every R is a string of 25 kohm units so that no unit carries more than about 0.1 V,
* because the kit's model changes each instance by about -0.85%/V of its own voltage.
XRP4_1 VINP p4r_1 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_2 p4r_1 p4r_2 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_3 p4r_2 p4r_3 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_4 p4r_3 p4r_4 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_5 p4r_4 p4r_5 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_6 p4r_5 p4r_6 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_7 p4r_6 p4r_7 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_8 p4r_7 p4r_8 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_9 p4r_8 p4r_9 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_10 p4r_9 p4r_10 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_11 p4r_10 p4r_11 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_12 p4r_11 p4r_12 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_13 p4r_12 p4r_13 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_14 p4r_13 p4r_14 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_15 p4r_14 p4r_15 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP4_16 p4r_15 p4r VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRP2_1 VINP p2r_1 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRP2_2 p2r_1 p2r_2 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRP2_3 p2r_2 p2r_3 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRP2_4 p2r_3 p2r_4 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRP2_5 p2r_4 p2r_5 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRP2_6 p2r_5 p2r_6 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRP2_7 p2r_6 p2r_7 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRP2_8 p2r_7 p2r VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRP1_1 VINP p1r_1 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 4 make r
XRP1_2 p1r_1 p1r_2 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 4 make r
XRP1_3 p1r_2 p1r_3 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 4 make r
XRP1_4 p1r_3 p1r VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 4 make r

* P side feedback from OUTN
XRPF_1 OUTN pfr_1 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_2 pfr_1 pfr_2 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_3 pfr_2 pfr_3 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_4 pfr_3 pfr_4 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_5 pfr_4 pfr_5 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_6 pfr_5 pfr_6 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_7 pfr_6 pfr_7 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_8 pfr_7 pfr_8 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_9 pfr_8 pfr_9 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_10 pfr_9 pfr_10 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_11 pfr_10 pfr_11 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_12 pfr_11 pfr_12 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_13 pfr_12 pfr_13 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_14 pfr_13 pfr_14 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_15 pfr_14 pfr_15 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRPF_16 pfr_15 pfr VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r

* P side dummies at the row ends
XRPD1 VSSA VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ dummy, tied to VSSA
XRPD2 VSSA VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ dummy, tied to VSSA

* P side switches
* Each switch is one, two or four fingers of one gate, in step with its branch's conductance,
* so the switch drops cancel in the gain. The gate is kept small because its capacitance on
* the summing node adds phase lag to the loop. Rail wells are enough, as that node stays at 0.85 V.
* Fingers take the place of separate copies because every device costs the converter benches
* time even with the PGA off. They match the copies exactly at tt; at ss the kit's width term
* lowers the four-finger switch by 2%, 15 ohm against r.
XSP4N1 p4r select_0db SUMP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.8 kohm alone, the gate 3.1 kohm (0.7% of 4r) at slow
XSP4P1 p4r select_0db_b SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8.7 kohm alone at slow
XSP2N p2r select_6db SUMP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2 fingers, r_sw/2 against 2r
XSP2P p2r select_6db_b SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2 fingers, r_sw/2 against 2r
XSP1N p1r select_12db SUMP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 4 fingers, r_sw/4 against r
XSP1P p1r select_12db_b SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 4 fingers, r_sw/4 against r
XSPFN1 pfr feedback_on SUMP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same gate as the 4r branch, on with EN
XSPFP1 pfr en_b SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same gate as the 4r branch, on with EN

* N side input branches
XRN4_1 VINN n4r_1 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_2 n4r_1 n4r_2 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_3 n4r_2 n4r_3 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_4 n4r_3 n4r_4 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_5 n4r_4 n4r_5 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_6 n4r_5 n4r_6 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_7 n4r_6 n4r_7 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_8 n4r_7 n4r_8 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_9 n4r_8 n4r_9 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_10 n4r_9 n4r_10 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_11 n4r_10 n4r_11 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_12 n4r_11 n4r_12 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_13 n4r_12 n4r_13 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_14 n4r_13 n4r_14 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_15 n4r_14 n4r_15 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN4_16 n4r_15 n4r VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make 4r
XRN2_1 VINN n2r_1 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRN2_2 n2r_1 n2r_2 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRN2_3 n2r_2 n2r_3 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRN2_4 n2r_3 n2r_4 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRN2_5 n2r_4 n2r_5 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRN2_6 n2r_5 n2r_6 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRN2_7 n2r_6 n2r_7 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRN2_8 n2r_7 n2r VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 8 make 2r
XRN1_1 VINN n1r_1 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 4 make r
XRN1_2 n1r_1 n1r_2 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 4 make r
XRN1_3 n1r_2 n1r_3 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 4 make r
XRN1_4 n1r_3 n1r VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 4 make r

* N side feedback from OUTP
XRNF_1 OUTP nfr_1 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_2 nfr_1 nfr_2 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_3 nfr_2 nfr_3 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_4 nfr_3 nfr_4 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_5 nfr_4 nfr_5 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_6 nfr_5 nfr_6 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_7 nfr_6 nfr_7 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_8 nfr_7 nfr_8 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_9 nfr_8 nfr_9 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_10 nfr_9 nfr_10 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_11 nfr_10 nfr_11 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_12 nfr_11 nfr_12 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_13 nfr_12 nfr_13 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_14 nfr_13 nfr_14 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_15 nfr_14 nfr_15 VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r
XRNF_16 nfr_15 nfr VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ 25 kohm unit, 16 make r_f = 4r

* N side dummies at the row ends
XRND1 VSSA VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ dummy, tied to VSSA
XRND2 VSSA VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=24 $ dummy, tied to VSSA

* N side switches
XSN4N1 n4r select_0db SUMN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.8 kohm alone, the gate 3.1 kohm (0.7% of 4r) at slow
XSN4P1 n4r select_0db_b SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8.7 kohm alone at slow
XSN2N n2r select_6db SUMN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2 fingers, r_sw/2 against 2r
XSN2P n2r select_6db_b SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2 fingers, r_sw/2 against 2r
XSN1N n1r select_12db SUMN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 4 fingers, r_sw/4 against r
XSN1P n1r select_12db_b SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 4 fingers, r_sw/4 against r
XSNFN1 nfr feedback_on SUMN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same gate as the 4r branch, on with EN
XSNFP1 nfr en_b SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same gate as the 4r branch, on with EN

* outputs parked on MID while off
* A disabled amplifier lets its outputs drift towards VDDA, where the unselected sampler pair's
* PMOS has no gate drive left and drains a held top plate. Parked on MID they stay inside the range
* that the pair blocks. Long low-threshold devices keep the leakage into MID negligible while on.
* An NMOS alone is enough, as its gate sits half a supply above MID.
XPARKP OUTP en_b MID VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds against leakage only
XPARKN OUTN en_b MID VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds against leakage only

.ends revtap_pga_network
