revtap extension settling: BEP and BEN against their taps at the strobes of bits 1 and 0

.include harness.spice

* four normal frames about 0.5 LSB apart, so the last two bits take several paths
vinp vinp_src 0 PWL(0 {vcm+0.1013/2}
+ 5.020u {vcm+0.1013/2} 5.040u {vcm+0.1023/2}
+ 10.020u {vcm+0.1023/2} 10.040u {vcm+0.1032/2}
+ 15.020u {vcm+0.1032/2} 15.040u {vcm+0.1042/2})
vinn vinn_src 0 PWL(0 {vcm-0.1013/2}
+ 5.020u {vcm-0.1013/2} 5.040u {vcm-0.1023/2}
+ 10.020u {vcm-0.1023/2} 10.040u {vcm-0.1032/2}
+ 15.020u {vcm-0.1032/2} 15.040u {vcm-0.1042/2})
vtest test 0 0

.control
save vrefp vrefn xdut.mid xdut.xcore.t1 xdut.xcore.t3 xdut.bep xdut.ben xdut.ext3 xdut.ext2 xdut.ext1 xdut.ext0
tran 5n 20u 0 25n
rusage time

let k0 = xdut.ext0 gt 0.5
let k1 = xdut.ext1 gt 0.5
let k2 = xdut.ext2 gt 0.5
let k3 = xdut.ext3 gt 0.5
let tap_p = k0*vrefp + k1*xdut.xcore.t3 + k2*xdut.mid + k3*xdut.xcore.t1
let tap_n = k0*vrefn + k1*xdut.xcore.t1 + k2*xdut.mid + k3*xdut.xcore.t3
let error_p = abs(xdut.bep - tap_p)*1000
let error_n = abs(xdut.ben - tap_n)*1000
let error = (error_p + error_n + abs(error_p - error_n))/2

* strobes of bits 1 and 0: cycles 16 and 17, 125 ns into each
meas tran bit1_frame0_mv find error at=4.375u
meas tran bit0_frame0_mv find error at=4.625u
meas tran bit1_frame1_mv find error at=9.375u
meas tran bit0_frame1_mv find error at=9.625u
meas tran bit1_frame2_mv find error at=14.375u
meas tran bit0_frame2_mv find error at=14.625u
meas tran bit1_frame3_mv find error at=19.375u
meas tran bit0_frame3_mv find error at=19.625u

let worst = bit1_frame0_mv
let worst = (worst + bit0_frame0_mv + abs(worst - bit0_frame0_mv))/2
let worst = (worst + bit1_frame1_mv + abs(worst - bit1_frame1_mv))/2
let worst = (worst + bit0_frame1_mv + abs(worst - bit0_frame1_mv))/2
let worst = (worst + bit1_frame2_mv + abs(worst - bit1_frame2_mv))/2
let worst = (worst + bit0_frame2_mv + abs(worst - bit0_frame2_mv))/2
let worst = (worst + bit1_frame3_mv + abs(worst - bit1_frame3_mv))/2
let worst = (worst + bit0_frame3_mv + abs(worst - bit0_frame3_mv))/2
let settling_error_mv = worst
print settling_error_mv
.endc

.end
