.subckt revtap_drivers DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 BANK_UP BANK_DN BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BTP2 BTP4 BTN2 BTN4 MID VREFP VREFN VDDA VSSA

* bit 7
XMp7p BP7 DAC7 VREFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ron 1.0 kohm slow, tau 1.9 ns on 128 units
XMp7n BP7 DAC7 VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron 0.9 kohm slow, tau 1.8 ns on 128 units
XMi7p invert7 DAC7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 ps into 10 um of gate
XMi7n invert7 DAC7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 ps into 10 um of gate
XMn7p BN7 invert7 VREFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches bp side
XMn7n BN7 invert7 VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches bp side

* bit 6
XMp6p BP6 DAC6 VREFP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron 2.0 kohm slow, tau 2.5 ns on 64 units
XMp6n BP6 DAC6 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 1.8 kohm slow, tau 2.3 ns on 64 units
XMi6p invert6 DAC6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 ps into 5 um of gate
XMi6n invert6 DAC6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 40 ps into 5 um of gate
XMn6p BN6 invert6 VREFP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches bp side
XMn6n BN6 invert6 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches bp side

* bit 5
XMp5p BP5 DAC5 VREFP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron 4.0 kohm slow, tau 2.8 ns on 32 units
XMp5n BP5 DAC5 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron 3.6 kohm slow, tau 2.5 ns on 32 units
XMi5p invert5 DAC5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMi5n invert5 DAC5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMn5p BN5 invert5 VREFP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches bp side
XMn5n BN5 invert5 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches bp side

* bit 4
XMp4p BP4 DAC4 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 8 kohm slow, tau 3.0 ns on 16 units
XMp4n BP4 DAC4 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tau 1.6 ns on 16 units
XMi4p invert4 DAC4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMi4n invert4 DAC4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMn4p BN4 invert4 VREFP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches bp side
XMn4n BN4 invert4 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bp side

* bit 3
XMp3p BP3 DAC3 VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron 16 kohm slow, tau 3.0 ns on 8 units
XMp3n BP3 DAC3 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tau 0.8 ns on 8 units
XMi3p invert3 DAC3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMi3n invert3 DAC3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMn3p BN3 invert3 VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches bp side
XMn3n BN3 invert3 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bp side

* bit 2
XMp2p BP2 DAC2 VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tau 1.8 ns on 4 units
XMp2n BP2 DAC2 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tau 0.4 ns on 4 units
XMi2p invert2 DAC2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMi2n invert2 DAC2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMn2p BN2 invert2 VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bp side
XMn2n BN2 invert2 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bp side

* bit 1
XMp1p BP1 DAC1 VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tau 0.9 ns on 2 units
XMp1n BP1 DAC1 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi1p invert1 DAC1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMi1n invert1 DAC1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMn1p BN1 invert1 VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bp side
XMn1n BN1 invert1 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bp side

* bit 0
XMp0p BP0 DAC0 VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tau 0.5 ns on 1 unit
XMp0n BP0 DAC0 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi0p invert0 DAC0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMi0n invert0 DAC0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMn0p BN0 invert0 VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bp side
XMn0n BN0 invert0 VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bp side

* bank decode
XMupbp up_b BANK_UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, light load
XMupbn up_b BANK_UP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, light load
XMupp up up_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, light load
XMupn up up_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, light load
XMdownbp down_b BANK_DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, light load
XMdownbn down_b BANK_DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, light load
XMdownp down down_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, light load
XMdownn down down_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, light load
XMoffpu mid_off up_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, logic
XMoffpd mid_off down_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, logic
XMoffnu mid_off up_b stack VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, logic
XMoffnd stack down_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, logic
XMonp mid_on mid_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 6 um of switch gate
XMonn mid_on mid_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 6 um of switch gate

* bank plates to the references
XMbtp2p BTP2 up_b VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ron 9.6 kohm slow, tau 0.5 ns on 2 units
XMbtp2n BTP2 down VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ron 4.3 kohm slow, tau 0.2 ns on 2 units
XMbtp4p BTP4 up_b VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ron 9.6 kohm slow, tau 0.9 ns on 4 units
XMbtp4n BTP4 down VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ron 4.3 kohm slow, tau 0.4 ns on 4 units
XMbtn2p BTN2 down_b VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ron 9.6 kohm slow, tau 0.5 ns on 2 units
XMbtn2n BTN2 up VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ron 4.3 kohm slow, tau 0.2 ns on 2 units
XMbtn4p BTN4 down_b VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ron 9.6 kohm slow, tau 0.9 ns on 4 units
XMbtn4n BTN4 up VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ron 4.3 kohm slow, tau 0.4 ns on 4 units

* bank plates to mid
* The switch bodies follow MID only while the switch is on. Off, the isolated p-well
* (well_p) is held at VSSA and the n-well (well_n) at VDDA, so that a plate at a
* reference never forward-biases a junction against a well sitting at MID.
XMbtp2mn BTP2 mid_on MID well_p sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 6.9 kohm slow
XMbtp2mp BTP2 mid_off MID well_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 21 kohm slow, 5 kohm with the nmos
XMbtp4mn BTP4 mid_on MID well_p sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 6.9 kohm slow
XMbtp4mp BTP4 mid_off MID well_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 21 kohm slow, 5 kohm with the nmos
XMbtn2mn BTN2 mid_on MID well_p sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 6.9 kohm slow
XMbtn2mp BTN2 mid_off MID well_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 21 kohm slow, 5 kohm with the nmos
XMbtn4mn BTN4 mid_on MID well_p sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 6.9 kohm slow
XMbtn4mp BTN4 mid_off MID well_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 21 kohm slow, 5 kohm with the nmos

* well switches
XMwellpm well_p mid_on MID well_p sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tau 0.5 ns on the well
XMwellps well_p mid_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tau 0.2 ns on the well
XMwellnm well_n mid_off MID well_n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tau 1 ns on the well
* hvt, because its off-state leakage flows into MID
XMwellns well_n mid_on VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tau 0.5 ns on the well

.ends revtap_drivers
