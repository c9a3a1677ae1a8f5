revtap operating point: the macro at rest with the PGA off, then on at 12 dB

.include harness.spice

vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}
vtest test 0 0
vpga_en pga_en 0 PWL(0 0 3u 0 3.001u {vddd})
vgain1 gain1 0 {vddd}
vgain0 gain0 0 0

.control
save vdda vvdda#branch vvrefp#branch vvrefn#branch xdut.pgap xdut.pgan xdut.xpga.xamplifier.bias_n
tran 5n 8u 0 25n
rusage time

* the PGA off until 3 us, then on, each judged at the same place in its frame
let vdda_ua = -vvdda#branch*1e6
let references_ua = -(vvrefp#branch + vvrefn#branch)*1e6
let pga_common_mode = (v(xdut.pgap) + v(xdut.pgan))/2
meas tran vdda_off_ua avg vdda_ua from=0.5u to=3u
meas tran vdda_on_ua avg vdda_ua from=5.5u to=8u
meas tran references_ua avg references_ua from=5.5u to=8u
meas tran pga_common_mode_v avg pga_common_mode from=5.5u to=8u
meas tran pga_bias_n_v avg v(xdut.xpga.xamplifier.bias_n) from=5.5u to=8u
.endc

.end
