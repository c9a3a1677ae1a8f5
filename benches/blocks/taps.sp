revtap core taps: BEP and BEN against their taps at each strobe

.param vcm=0.85

* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* clock through 50 ohm, comparator held off
vclk clk_src 0 PULSE(0 {vddd} 0 2n 2n 123n 250n)
rclk clk_src clk 50
xbuf_en 0 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2

* extension code, one code a cycle, changing 2 ns after each rising clock edge
* The sequence 0 1 0 2 0 3 1 2 1 3 2 3 0 makes every transition between the four codes.
vext0 ext0_in 0 PWL(0 {vddd} 252n {vddd} 252.2n 0 502n 0 502.2n {vddd} 752n {vddd} 752.2n 0 1002n 0 1002.2n {vddd} 1252n {vddd} 1252.2n 0 3002n 0 3002.2n {vddd})
vext1 ext1_in 0 PWL(0 0 252n 0 252.2n {vddd} 502n {vddd} 502.2n 0 1502n 0 1502.2n {vddd} 1752n {vddd} 1752.2n 0 2002n 0 2002.2n {vddd} 2252n {vddd} 2252.2n 0)
vext2 ext2_in 0 PWL(0 0 752n 0 752.2n {vddd} 1002n {vddd} 1002.2n 0 1752n 0 1752.2n {vddd} 2002n {vddd} 2002.2n 0 2502n 0 2502.2n {vddd} 2752n {vddd} 2752.2n 0)
vext3 ext3_in 0 PWL(0 0 1252n 0 1252.2n {vddd} 1502n {vddd} 1502.2n 0 2252n 0 2252.2n {vddd} 2502n {vddd} 2502.2n 0 2752n 0 2752.2n {vddd} 3002n {vddd} 3002.2n 0)
xbuf_ext0 ext0_in 0 0 vddd vddd ext0 sky130_fd_sc_hd__buf_2
xbuf_ext1 ext1_in 0 0 vddd vddd ext1 sky130_fd_sc_hd__buf_2
xbuf_ext2 ext2_in 0 0 vddd vddd ext2 sky130_fd_sc_hd__buf_2
xbuf_ext3 ext3_in 0 0 vddd vddd ext3 sky130_fd_sc_hd__buf_2

* arrays at the sampling pattern, top plates held near vcm
* The bank plates sit on MID directly, a heavier load on the string than through their switches.
xcdac_p topp vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp bep mid mid 0 revtap_cdac
xcdac_n topn vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn ben mid mid 0 revtap_cdac
rbias_p topp vcm_src 1G
rbias_n topn vcm_src 1G
vvcm vcm_src 0 {vcm}

* estimated wires
cwire_bep bep 0 10f
cwire_ben ben 0 10f
cwire_mid mid 0 20f

xdut topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core
xbuf_cmp cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_1

.control
save bep ben vrefp vrefn mid xdut.t3 xdut.t1 vvrefp#branch
tran 0.1n 3250n
rusage time

* quiet levels before the first code change
meas tran quiet_vrefp find vrefp at=240n
meas tran quiet_t3 find xdut.t3 at=240n
meas tran quiet_mid find mid at=240n
meas tran quiet_t1 find xdut.t1 at=240n
meas tran quiet_vrefn find vrefn at=240n
meas tran string_current find vvrefp#branch at=240n

* each strobe, 124 ns after its code change
let strobe = 376e-9
let worst_p = 0
let worst_n = 0
foreach code 1 0 2 0 3 1 2 1 3 2 3 0
  meas tran bep_now find bep at=$&strobe
  meas tran ben_now find ben at=$&strobe
  if $code = 0
    let error_p = bep_now - quiet_vrefp
    let error_n = ben_now - quiet_vrefn
  end
  if $code = 1
    let error_p = bep_now - quiet_t3
    let error_n = ben_now - quiet_t1
  end
  if $code = 2
    let error_p = bep_now - quiet_mid
    let error_n = ben_now - quiet_mid
  end
  if $code = 3
    let error_p = bep_now - quiet_t1
    let error_n = ben_now - quiet_t3
  end
  let worst_p = max(worst_p, abs(error_p))
  let worst_n = max(worst_n, abs(error_n))
  let strobe = strobe + 250e-9
end

* largest tap disturbance over the run
meas tran t3_max max xdut.t3 from=250n to=3250n
meas tran t3_min min xdut.t3 from=250n to=3250n
meas tran mid_max max mid from=250n to=3250n
meas tran mid_min min mid from=250n to=3250n
meas tran t1_max max xdut.t1 from=250n to=3250n
meas tran t1_min min xdut.t1 from=250n to=3250n
let kick = max(t3_max - quiet_t3, quiet_t3 - t3_min)
let kick = max(kick, max(mid_max - quiet_mid, quiet_mid - mid_min))
let kick = max(kick, max(t1_max - quiet_t1, quiet_t1 - t1_min))

let bep_settling_mv = 1e3 * worst_p
let ben_settling_mv = 1e3 * worst_n
let settling_error_mv = max(bep_settling_mv, ben_settling_mv)
let string_current_ua = -1e6 * string_current
let tap_kick_mv = 1e3 * kick
print bep_settling_mv ben_settling_mv settling_error_mv string_current_ua tap_kick_mv
.endc

.end
