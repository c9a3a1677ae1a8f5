.subckt revtap_pga_amplifier INP INN OUTP OUTN SENSEP SENSEN MID EN VDDA VSSA
xbias EN en_b bias_n bias_p VDDA VSSA revtap_pga_bias

* input pair and cascodes
XM1a pair_p INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of 8 um in an abba row, gm/id near 24 at 0.7 ua, weak inversion for noise
XM1b pair_p INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of 8 um in an abba row, gm/id near 24 at 0.7 ua, weak inversion for noise
XM2a pair_n INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of 8 um in an abba row, gm/id near 24 at 0.7 ua, weak inversion for noise
XM2b pair_n INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of 8 um in an abba row, gm/id near 24 at 0.7 ua, weak inversion for noise
XM3a first_p casc_n pair_p VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ one of four fingers, 16 um wide so its vgs stays below the shift diode
XM3b first_p casc_n pair_p VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ one of four fingers, 16 um wide so its vgs stays below the shift diode
XM3c first_p casc_n pair_p VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ one of four fingers, 16 um wide so its vgs stays below the shift diode
XM3d first_p casc_n pair_p VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ one of four fingers, 16 um wide so its vgs stays below the shift diode
XM4a first_n casc_n pair_n VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ one of four fingers, 16 um wide so its vgs stays below the shift diode
XM4b first_n casc_n pair_n VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ one of four fingers, 16 um wide so its vgs stays below the shift diode
XM4c first_n casc_n pair_n VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ one of four fingers, 16 um wide so its vgs stays below the shift diode
XM4d first_n casc_n pair_n VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ one of four fingers, 16 um wide so its vgs stays below the shift diode
XMtail1 tail bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, four carry the pair and the shift current
XMtail2 tail bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, four carry the pair and the shift current
XMtail3 tail bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, four carry the pair and the shift current
XMtail4 tail bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, four carry the pair and the shift current

* cascode bias rides on the tail
* The shift diode returns its current into the tail node, so the pair keeps 0.16 to 0.25 v across
* drain and source however far its gate-source voltage moves over the corners.
XMshift_source casc_n bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.5 ua
XMshift casc_n casc_n tail VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow and long, strong inversion

* first-stage loads
XM5 first_p bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.5 ua, long for output resistance
XM6 first_n bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.5 ua, long for output resistance
XM7 first_p cm_control VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 ua, common-mode control share
XM8 first_n cm_control VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 ua, common-mode control share

* second stage
XM9a OUTP first_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=1 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ one of two 7 um fingers, gm near 65 us at 6 ua, l=2 for output resistance
XM9b OUTP first_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=1 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ one of two 7 um fingers, gm near 65 us at 6 ua, l=2 for output resistance
XM10a OUTN first_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=1 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ one of two 7 um fingers, gm near 65 us at 6 ua, l=2 for output resistance
XM10b OUTN first_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=1 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ one of two 7 um fingers, gm near 65 us at 6 ua, l=2 for output resistance
XM11a OUTP bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=4 nf=1 ad=0.9425 as=1.885 pd=6.79 ps=13.58 $ one of four fingers, about 6 ua in all, 13 times the unit
XM11b OUTP bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=4 nf=1 ad=0.9425 as=0.9425 pd=6.79 ps=6.79 $ one of four fingers, about 6 ua in all, 13 times the unit
XM11c OUTP bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=4 nf=1 ad=0.9425 as=0.9425 pd=6.79 ps=6.79 $ one of four fingers, about 6 ua in all, 13 times the unit
XM11d OUTP bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=4 nf=1 ad=0.9425 as=1.885 pd=6.79 ps=13.58 $ one of four fingers, about 6 ua in all, 13 times the unit
XM12a OUTN bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=4 nf=1 ad=0.9425 as=1.885 pd=6.79 ps=13.58 $ one of four fingers, about 6 ua in all, 13 times the unit
XM12b OUTN bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=4 nf=1 ad=0.9425 as=0.9425 pd=6.79 ps=6.79 $ one of four fingers, about 6 ua in all, 13 times the unit
XM12c OUTN bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=4 nf=1 ad=0.9425 as=0.9425 pd=6.79 ps=6.79 $ one of four fingers, about 6 ua in all, 13 times the unit
XM12d OUTN bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=4 nf=1 ad=0.9425 as=1.885 pd=6.79 ps=13.58 $ one of four fingers, about 6 ua in all, 13 times the unit

* miller compensation
XCcp OUTP zero_p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ about 1.2 pf, sets the gain-bandwidth
XRzp zero_p first_p VSSA sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm, zero near the output pole with the track load
XCcn OUTN zero_n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ about 1.2 pf, sets the gain-bandwidth
XRzn zero_n first_n VSSA sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm, zero near the output pole with the track load

* common-mode sense
XRsp1 SENSEP sense_p1 VSSA sky130_fd_pr__res_high_po_0p35 l=250 $ about 1 mohm a side in four units
XRsp2 sense_p1 sense_p2 VSSA sky130_fd_pr__res_high_po_0p35 l=250 $ about 1 mohm a side in four units
XRsp3 sense_p2 sense_p3 VSSA sky130_fd_pr__res_high_po_0p35 l=250 $ about 1 mohm a side in four units
XRsp4 sense_p3 cm_sense VSSA sky130_fd_pr__res_high_po_0p35 l=250 $ about 1 mohm a side in four units
XCsp SENSEP cm_sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, bypasses the sense pole
XRsn1 SENSEN sense_n1 VSSA sky130_fd_pr__res_high_po_0p35 l=250 $ about 1 mohm a side in four units
XRsn2 sense_n1 sense_n2 VSSA sky130_fd_pr__res_high_po_0p35 l=250 $ about 1 mohm a side in four units
XRsn3 sense_n2 sense_n3 VSSA sky130_fd_pr__res_high_po_0p35 l=250 $ about 1 mohm a side in four units
XRsn4 sense_n3 cm_sense VSSA sky130_fd_pr__res_high_po_0p35 l=250 $ about 1 mohm a side in four units
XCsn SENSEN cm_sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, bypasses the sense pole

* common-mode error amplifier
XM13a cm_control cm_sense error_tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ one of two fingers, 0.25 ua, 8 um and l=2 for offset
XM13b cm_control cm_sense error_tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ one of two fingers, 0.25 ua, 8 um and l=2 for offset
XM14a cm_dummy MID error_tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ one of two fingers, 0.25 ua, 8 um and l=2 for offset
XM14b cm_dummy MID error_tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ one of two fingers, 0.25 ua, 8 um and l=2 for offset
XM15 error_tail bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.5 ua
XM16 cm_control cm_control VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the control loads
XM17 cm_dummy cm_dummy VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the drain voltage of the sensing side

* latch release
* With both outputs low the summing nodes starve the pair at 0 dB and the loads hold the second
* stage off, a stable state after PGA_EN rises. The detector sees the output common mode below
* about one low threshold and pulls both first-stage outputs down until the outputs rise again.
XMdetect release cm_sense VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on from about 0.45 v of common mode
XMdetect_load release bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a tenth of the unit, tens of na
XMdetect_off release en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMrelease1 first_p release VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outruns the 0.75 ua loads
XMrelease2 first_n release VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outruns the 0.75 ua loads

* off state
XMoff1 first_p EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMoff2 first_n EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMoff3 cm_control EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMoff4 casc_n en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
.ends revtap_pga_amplifier

.subckt revtap_pga_bias EN en_b bias_n bias_p VDDA VSSA

* enable
XMen1 en_b EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum size
XMen2 en_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, minimum size

* beta multiplier
XMa bias_n bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.5 ua
XMb1 bias_p bias_n reference VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 4 units
XMb2 bias_p bias_n reference VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 4 units
XMb3 bias_p bias_n reference VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 4 units
XMb4 bias_p bias_n reference VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 4 units
XMc bias_p bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, matches the first-stage loads
XMd bias_n bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, matches the first-stage loads
XRref1 reference reference_1 VSSA sky130_fd_pr__res_high_po_0p35 l=22 $ about 114 kohm in all, sets 0.5 ua
XRref2 reference_1 reference_2 VSSA sky130_fd_pr__res_high_po_0p35 l=22 $ about 114 kohm in all, sets 0.5 ua
XRref3 reference_2 reference_3 VSSA sky130_fd_pr__res_high_po_0p35 l=22 $ about 114 kohm in all, sets 0.5 ua
XRref4 reference_3 reference_4 VSSA sky130_fd_pr__res_high_po_0p35 l=22 $ about 114 kohm in all, sets 0.5 ua
XRref5 reference_4 VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=22 $ about 114 kohm in all, sets 0.5 ua

* start-up
* The pull-up is long and its second half is gated by bias_n, so it draws well under 0.1 ua
* once the reference runs. It is built of l=10 devices in series because the kit's pfet bin
* gives Pclm below zero at l=20 and w=0.42 at ss, which its model check rejects.
XMs1a start_a en_b start_b VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, two in series, l=10 keeps Pclm positive
XMs1b start_b en_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, two in series, l=10 keeps Pclm positive
XMs2a start bias_n start_c VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker still once bias_n rises, two in series, l=10 keeps Pclm positive
XMs2b start_c bias_n start_a VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker still once bias_n rises, two in series, l=10 keeps Pclm positive
XMs3 start bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, outruns the pull-up
XMs4 start en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds start low while off
XMs5 bias_p start VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror on from zero current

* off state
XMoff5 bias_p EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMoff6 bias_n en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
.ends revtap_pga_bias
