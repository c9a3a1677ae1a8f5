revtap extension settling: BEP and BEN against their taps at the strobes of bits 1 and 0

.include harness.spice

* four normal frames about 0.5 LSB apart, so the last two bits take several paths
vinp vinp_src 0 PWL(0 {vcm+0.1013/2}
+ 5.520u {vcm+0.1013/2} 5.540u {vcm+0.1023/2}
+ 10.520u {vcm+0.1023/2} 10.540u {vcm+0.1032/2}
+ 15.520u {vcm+0.1032/2} 15.540u {vcm+0.1042/2})
vinn vinn_src 0 PWL(0 {vcm-0.1013/2}
+ 5.520u {vcm-0.1013/2} 5.540u {vcm-0.1023/2}
+ 10.520u {vcm-0.1023/2} 10.540u {vcm-0.1032/2}
+ 15.520u {vcm-0.1032/2} 15.540u {vcm-0.1042/2})
vtest test 0 0
vpga_en pga_en 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

.control
save vrefp vrefn xdut.mid xdut.xcore.t1 xdut.xcore.t3 xdut.bep xdut.ben xdut.ext3 xdut.ext2 xdut.ext1 xdut.ext0
tran 5n 20.5u 0 25n
rusage time

* Each plate is judged against its tap's quiet level 1 ns before the clock edge that
* moved the code, so that a tap still recovering from the unit's charge cannot pass.
* strobes of bits 1 and 0: cycles 16 and 17 of each frame, 125 ns into each
let settling_error_mv = 0
let tap_drift_mv = 0
foreach frame 0 1 2 3
  foreach bit 0 1
    let strobe = $frame*5u + 4.875u + $bit*250n
    let quiet = strobe - 126n
    meas tran k0 find xdut.ext0 at=$&strobe
    meas tran k1 find xdut.ext1 at=$&strobe
    meas tran k2 find xdut.ext2 at=$&strobe
    meas tran k3 find xdut.ext3 at=$&strobe
    meas tran plate_p find xdut.bep at=$&strobe
    meas tran plate_n find xdut.ben at=$&strobe
    meas tran refp_quiet find vrefp at=$&quiet
    meas tran refn_quiet find vrefn at=$&quiet
    meas tran t3_quiet find xdut.xcore.t3 at=$&quiet
    meas tran mid_quiet find xdut.mid at=$&quiet
    meas tran t1_quiet find xdut.xcore.t1 at=$&quiet
    meas tran refp_now find vrefp at=$&strobe
    meas tran refn_now find vrefn at=$&strobe
    meas tran t3_now find xdut.xcore.t3 at=$&strobe
    meas tran mid_now find xdut.mid at=$&strobe
    meas tran t1_now find xdut.xcore.t1 at=$&strobe
    let on0 = k0 gt 0.5
    let on1 = k1 gt 0.5
    let on2 = k2 gt 0.5
    let on3 = k3 gt 0.5
    let selected = on0 + on1 + on2 + on3
    if selected ne 1
      echo "error: $&selected extension selects high at $&strobe"
      quit 1
    end
    let tap_p = on0*refp_quiet + on1*t3_quiet + on2*mid_quiet + on3*t1_quiet
    let tap_n = on0*refn_quiet + on1*t1_quiet + on2*mid_quiet + on3*t3_quiet
    let now_p = on0*refp_now + on1*t3_now + on2*mid_now + on3*t1_now
    let now_n = on0*refn_now + on1*t1_now + on2*mid_now + on3*t3_now
    let error = 1000*max(abs(plate_p - tap_p), abs(plate_n - tap_n))
    let drift = 1000*max(abs(now_p - tap_p), abs(now_n - tap_n))
    let settling_error_mv = max(settling_error_mv, error)
    let tap_drift_mv = max(tap_drift_mv, drift)
  end
end
print settling_error_mv tap_drift_mv
.endc

.end
