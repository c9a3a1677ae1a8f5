revtap PGA power: the macro with the PGA on at 12 dB over four frames, and the PGA's own current on and off

.include harness.spice

.param vin=0.05
vinp vinp_src 0 {vcm+vin/2}
vinn vinn_src 0 {vcm-vin/2}
vtest test 0 0
vpga_en pga_en 0 {vddd}
vgain1 gain1 0 {vddd}
vgain0 gain0 0 0

* the PGA alone on its own supply, once on and once off, at the same input
vsupply_on vdda_on 0 {vdd}
vsupply_off vdda_off 0 {vdd}
vmid_alone mid_alone 0 {vcm}
rinp_alone vinp_src inp_alone 1k
rinn_alone vinn_src inn_alone 1k
xpga_on inp_alone inn_alone outp_on outn_on vdda_on vdda_on 0 mid_alone vdda_on 0 revtap_pga
xpga_off inp_alone inn_alone outp_off outn_off 0 vdda_off 0 mid_alone vdda_off 0 revtap_pga

.control
save vdda vrefp vrefn vddd vvdda#branch vvrefp#branch vvrefn#branch vvddd#branch vsupply_on#branch vsupply_off#branch
tran 5n 20.75u 0 25n
rusage time

* whole frames after the first: 5.75 to 20.75 us
let analog = -(vdda*vvdda#branch + vrefp*vvrefp#branch + vrefn*vvrefn#branch)*1e6
let vdda_only = -vdda*vvdda#branch*1e6
let references = -(vrefp*vvrefp#branch + vrefn*vvrefn#branch)*1e6
let logic = -vddd*vvddd#branch*1e6
let pga_on = -vsupply_on#branch*1e6
let pga_off = -vsupply_off#branch*1e9
meas tran analog_power_uw avg analog from=5.75u to=20.75u
meas tran vdda_power_uw avg vdda_only from=5.75u to=20.75u
meas tran reference_power_uw avg references from=5.75u to=20.75u
meas tran logic_interface_power_uw avg logic from=5.75u to=20.75u
meas tran pga_current_ua avg pga_on from=5.75u to=20.75u
meas tran pga_off_current_na avg pga_off from=5.75u to=20.75u
.endc

.end
