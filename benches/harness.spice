* the macro with its supplies, references, clock and reset; each bench adds vinp_src, vinn_src, TEST, PGA_EN, GAIN1 and GAIN0

.include ../cells/revtap.spice
.include ../cells/revtap_cdac.spice
.include ../cells/revtap_sampler.spice
.include ../cells/revtap_pga.spice
.include ../cells/revtap_drivers.spice
.include ../cells/revtap_core.spice
.include ../rtl/revtap_sar_cosim.spice

.param vddd=1.8 vrefp=1.35 vrefn=0.35 vcm=0.85

* supplies
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vvddd vddd 0 {vddd}
vvssd vssd 0 0

* references through 100 ohm
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* inputs through 1 kohm
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k

* 4 MHz clock through 50 ohm, first rising edge at 0
vclk clk_src 0 PULSE(0 {vddd} 0 2n 2n 123n 250n)
rclk clk_src clk 50
vrst rst_n 0 PWL(0 0 100n 0 102n {vddd})
ven en 0 {vddd}

xdut vinp vinn vrefp vrefn vdda vssa vddd vssd clk rst_n en test pga_en gain1 gain0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dtag1 dtag0 revtap
