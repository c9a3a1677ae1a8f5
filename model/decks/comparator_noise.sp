revtap model: comparator input pair noise at its integration operating point

.include HEADER
.include NETLIST
.include first_stage.spice
.option sparse

.param vcm=0.85 drain=DRAIN_LEVEL

* input pair and tail as drawn, strobe on, drains held at their mid-integration level
vvdda vdda 0 {vdd}
vcommon gn 0 {vcm}
vdiff gp gn dc 0 ac 1
vdrain_p dp 0 {drain}
vdrain_n dn 0 {drain}
xpair dp dn gp gn vdda 0 first_stage

* drain currents turned into the output voltage
hout_p outp 0 vdrain_p 1k
hout_n outn 0 vdrain_n 1k

.control
set wr_vecnames
set wr_singlescale
noise v(outp,outn) vdiff dec 20 10 100g
setplot noise1
wrdata noise.data inoise_spectrum
.endc

.end
