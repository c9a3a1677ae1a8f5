revtap_core tap switch and string testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/revtap_core.spice
.temp 27
.param vdd=1.8
.param vcm=0.85

* supplies and references
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvrefp vrefp_source 0 1.35
Vvrefn vrefn_source 0 0.35
Rrefp vrefp_source vrefp 100
Rrefn vrefn_source vrefn 100

* clock through 50 ohm, comparator held off
Vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
Rclk clk_source clk 50
Xbuf_en 0 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2

* extension code, one code per cycle, changing 2 ns after each rising clock edge
* sequence 0 1 0 2 0 3 1 2 1 3 2 3 0 makes every transition between the four codes
Vext0 ext0_in 0 pwl(0 {vdd} 252n {vdd} 252.2n 0 502n 0 502.2n {vdd} 752n {vdd} 752.2n 0 1002n 0 1002.2n {vdd} 1252n {vdd} 1252.2n 0 3002n 0 3002.2n {vdd})
Vext1 ext1_in 0 pwl(0 0 252n 0 252.2n {vdd} 502n {vdd} 502.2n 0 1502n 0 1502.2n {vdd} 1752n {vdd} 1752.2n 0 2002n 0 2002.2n {vdd} 2252n {vdd} 2252.2n 0)
Vext2 ext2_in 0 pwl(0 0 752n 0 752.2n {vdd} 1002n {vdd} 1002.2n 0 1752n 0 1752.2n {vdd} 2002n {vdd} 2002.2n 0 2502n 0 2502.2n {vdd} 2752n {vdd} 2752.2n 0)
Vext3 ext3_in 0 pwl(0 0 1252n 0 1252.2n {vdd} 1502n {vdd} 1502.2n 0 2252n 0 2252.2n {vdd} 2502n {vdd} 2502.2n 0 2752n 0 2752.2n {vdd} 3002n {vdd} 3002.2n 0)
Xbuf_ext0 ext0_in 0 0 vddd vddd ext0 sky130_fd_sc_hd__buf_2
Xbuf_ext1 ext1_in 0 0 vddd vddd ext1 sky130_fd_sc_hd__buf_2
Xbuf_ext2 ext2_in 0 0 vddd vddd ext2 sky130_fd_sc_hd__buf_2
Xbuf_ext3 ext3_in 0 0 vddd vddd ext3 sky130_fd_sc_hd__buf_2

* array top plates, one mim of the full array area per side
XCarr_p topp 0 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
XCarr_n topn 0 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
Rbias_p topp vcm_source 1G
Rbias_n topn vcm_source 1G
Vvcm vcm_source 0 {vcm}

* extension units
XCext_p topp bep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCext_n topn ben sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* test banks, six units per side held at MID
XCbank_p topp mid sky130_fd_pr__cap_mim_m3_1 w=3 l=18.75
XCbank_n topn mid sky130_fd_pr__cap_mim_m3_1 w=3 l=18.75
* estimated wire loads
Cwire_bep bep 0 10f
Cwire_ben ben 0 10f
Cwire_mid mid 0 20f

Xdut topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core
Xbuf_cmp cmp 0 0 vddd vddd cmp_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(bep) v(ben) v(vrefp) v(vrefn) v(mid) v(xdut.t3) v(xdut.t1) i(vvrefp)
tran 0.1n 3250n

* quiet levels before the first code change
meas tran quiet_vrefp find v(vrefp) at=240n
meas tran quiet_t3 find v(xdut.t3) at=240n
meas tran quiet_mid find v(mid) at=240n
meas tran quiet_t1 find v(xdut.t1) at=240n
meas tran quiet_vrefn find v(vrefn) at=240n
meas tran string_current find i(vvrefp) at=240n

* outputs at each strobe, 125 ns after the code change
meas tran bep_1 find v(bep) at=376n
meas tran ben_1 find v(ben) at=376n
meas tran bep_2 find v(bep) at=626n
meas tran ben_2 find v(ben) at=626n
meas tran bep_3 find v(bep) at=876n
meas tran ben_3 find v(ben) at=876n
meas tran bep_4 find v(bep) at=1126n
meas tran ben_4 find v(ben) at=1126n
meas tran bep_5 find v(bep) at=1376n
meas tran ben_5 find v(ben) at=1376n
meas tran bep_6 find v(bep) at=1626n
meas tran ben_6 find v(ben) at=1626n
meas tran bep_7 find v(bep) at=1876n
meas tran ben_7 find v(ben) at=1876n
meas tran bep_8 find v(bep) at=2126n
meas tran ben_8 find v(ben) at=2126n
meas tran bep_9 find v(bep) at=2376n
meas tran ben_9 find v(ben) at=2376n
meas tran bep_10 find v(bep) at=2626n
meas tran ben_10 find v(ben) at=2626n
meas tran bep_11 find v(bep) at=2876n
meas tran ben_11 find v(ben) at=2876n
meas tran bep_12 find v(bep) at=3126n
meas tran ben_12 find v(ben) at=3126n

let error_p1 = bep_1 - quiet_t3
let error_n1 = ben_1 - quiet_t1
let error_p2 = bep_2 - quiet_vrefp
let error_n2 = ben_2 - quiet_vrefn
let error_p3 = bep_3 - quiet_mid
let error_n3 = ben_3 - quiet_mid
let error_p4 = bep_4 - quiet_vrefp
let error_n4 = ben_4 - quiet_vrefn
let error_p5 = bep_5 - quiet_t1
let error_n5 = ben_5 - quiet_t3
let error_p6 = bep_6 - quiet_t3
let error_n6 = ben_6 - quiet_t1
let error_p7 = bep_7 - quiet_mid
let error_n7 = ben_7 - quiet_mid
let error_p8 = bep_8 - quiet_t3
let error_n8 = ben_8 - quiet_t1
let error_p9 = bep_9 - quiet_t1
let error_n9 = ben_9 - quiet_t3
let error_p10 = bep_10 - quiet_mid
let error_n10 = ben_10 - quiet_mid
let error_p11 = bep_11 - quiet_t1
let error_n11 = ben_11 - quiet_t3
let error_p12 = bep_12 - quiet_vrefp
let error_n12 = ben_12 - quiet_vrefn

let worst = 0
foreach name error_p1 error_n1 error_p2 error_n2 error_p3 error_n3 error_p4 error_n4 error_p5 error_n5 error_p6 error_n6 error_p7 error_n7 error_p8 error_n8 error_p9 error_n9 error_p10 error_n10 error_p11 error_n11 error_p12 error_n12
  let error = abs($name)
  if error > worst
    let worst = error
  end
end

* largest tap disturbance over the run
meas tran t3_max max v(xdut.t3) from=250n to=3250n
meas tran t3_min min v(xdut.t3) from=250n to=3250n
meas tran mid_max max v(mid) from=250n to=3250n
meas tran mid_min min v(mid) from=250n to=3250n
meas tran t1_max max v(xdut.t1) from=250n to=3250n
meas tran t1_min min v(xdut.t1) from=250n to=3250n
let kick = t3_max - quiet_t3
if quiet_t3 - t3_min > kick
  let kick = quiet_t3 - t3_min
end
if mid_max - quiet_mid > kick
  let kick = mid_max - quiet_mid
end
if quiet_mid - mid_min > kick
  let kick = quiet_mid - mid_min
end
if t1_max - quiet_t1 > kick
  let kick = t1_max - quiet_t1
end
if quiet_t1 - t1_min > kick
  let kick = quiet_t1 - t1_min
end

let settling_error_mv = 1e3 * worst
let string_current_ua = -1e6 * string_current
let tap_kick_mv = 1e3 * kick
echo "settling_error_mv = $&settling_error_mv"
echo "string_current_ua = $&string_current_ua"
echo "tap_kick_mv = $&tap_kick_mv"
print quiet_vrefp quiet_t3 quiet_mid quiet_t1 quiet_vrefn
.endc

.end
