.subckt revtap_pga VINP VINN OUTP OUTN PGA_EN GAIN1 GAIN0 MID VDDA VSSA
xnetwork VINP VINN SUMP SUMN OUTP OUTN PGA_EN GAIN1 GAIN0 MID VDDA VSSA revtap_pga_network
xamplifier SUMP SUMN OUTP OUTN OUTP OUTN MID PGA_EN VDDA VSSA revtap_pga_amplifier
xwiring SUMP SUMN OUTP OUTN VSSA revtap_pga_wiring
.ends revtap_pga

* wiring between the two drawn leaves
* The leaves are drawn apart and abut with the network's summing-node and output pins facing the
* amplifier's, so each line is an estimated load to VSSA. The loop benches place the same loads.
.subckt revtap_pga_wiring SUMP SUMN OUTP OUTN VSSA
csump_line SUMP VSSA 1f $ about 10 um of met2 across the abutment
csumn_line SUMN VSSA 1f $ as SUMP
coutp_line OUTP VSSA 2f $ about 20 um of met2 from the output stage to the feedback strings
coutn_line OUTN VSSA 2f $ as OUTP
.ends revtap_pga_wiring
