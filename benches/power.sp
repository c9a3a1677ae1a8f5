revtap power: four normal frames at 200 kS/s

.include harness.spice

.param vin=0.2
vinp vinp_src 0 {vcm+vin/2}
vinn vinn_src 0 {vcm-vin/2}
vtest test 0 0
vpga_en pga_en 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

.control
save vdda vrefp vrefn vddd vvdda#branch vvrefp#branch vvrefn#branch vvddd#branch
tran 5n 20.75u 0 25n
rusage time

* whole frames after the first: 5.75 to 20.75 us
let analog = -(vdda*vvdda#branch + vrefp*vvrefp#branch + vrefn*vvrefn#branch)*1e6
let vdda_only = -vdda*vvdda#branch*1e6
let references = -(vrefp*vvrefp#branch + vrefn*vvrefn#branch)*1e6
let logic = -vddd*vvddd#branch*1e6
let string = (vvrefn#branch - vvrefp#branch)/2*1e6
meas tran analog_power_uw avg analog from=5.75u to=20.75u
meas tran vdda_power_uw avg vdda_only from=5.75u to=20.75u
meas tran reference_power_uw avg references from=5.75u to=20.75u
meas tran logic_interface_power_uw avg logic from=5.75u to=20.75u

* string current from the references' quiet draw late in a track phase, with every plate at rest
meas tran string_ua avg string from=6.75u to=7.75u
.endc

.end
