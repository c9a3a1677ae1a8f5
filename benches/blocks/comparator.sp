revtap_core comparator testbench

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

* clock through 50 ohm, falling edge at 125 ns is the first strobe
Vclk clk_source 0 pulse({vdd} 0 125n 2n 2n 123n 250n)
Rclk clk_source clk 50

* logic inputs through kit buffers
Ven en_in 0 {vdd}
Xbuf_en en_in 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2
Vext0 ext0_in 0 {vdd}
Xbuf_ext0 ext0_in 0 0 vddd vddd ext0 sky130_fd_sc_hd__buf_2
Xbuf_ext1 0 0 0 vddd vddd ext1 sky130_fd_sc_hd__buf_2
Xbuf_ext2 0 0 0 vddd vddd ext2 sky130_fd_sc_hd__buf_2
Xbuf_ext3 0 0 0 vddd vddd ext3 sky130_fd_sc_hd__buf_2

* arrays, one mim of the full array area per side, top plates held at vcm by 1 Gohm
* so the bottom-plate steps below set the input difference
Vbot_p bot_p 0 pwl(0 0 20n 0 22n -0.5m 260n -0.5m 262n 0.5m 510n 0.5m 512n -0.5m)
Vbot_n bot_n 0 pwl(0 0 20n 0 22n 0.5m 260n 0.5m 262n -0.5m 510n -0.5m 512n 0.5m)
XCarr_p topp bot_p sky130_fd_pr__cap_mim_m3_1 w=54 l=54
XCarr_n topn bot_n sky130_fd_pr__cap_mim_m3_1 w=54 l=54
Rbias_p topp vcm_source 1G
Rbias_n topn vcm_source 1G
Vvcm vcm_source 0 {vcm}

* extension units and the test bank at their switch positions
XCext_p topp bep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCext_n topn ben sky130_fd_pr__cap_mim_m3_1 w=3 l=3

Xdut topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core

* output load
Xbuf_cmp cmp 0 0 vddd vddd cmp_buffered sky130_fd_sc_hd__buf_1
* estimated wire load
Cwire_cmp cmp 0 5f

.control
set num_threads=1
save v(clk) v(cmp) v(topp) v(topn) v(vdda) i(vvdda)
tran 0.05n 760n
let vdiff = v(topp) - v(topn)

* decisions at 126 ns (-1 mV), 376 ns (+1 mV) and 626 ns (-1 mV)
meas tran vin_pos find vdiff at=370n
meas tran vin_neg find vdiff at=620n
meas tran t_rise trig v(clk) val=0.9 fall=2 targ v(cmp) val=0.9 rise=1 td=300n
meas tran t_fall trig v(clk) val=0.9 fall=3 targ v(cmp) val=0.9 fall=1 td=550n
meas tran v_pos find v(cmp) at=495n
meas tran v_neg find v(cmp) at=745n
meas tran v_supply find v(vdda) at=495n
meas tran charge integ i(vvdda) from=251n to=501n
meas tran top_before find v(topp) at=370n
meas tran top_max max v(topp) from=376n to=500n
meas tran top_min min v(topp) from=376n to=500n
meas tran diff_max max vdiff from=376n to=500n
meas tran diff_min min vdiff from=376n to=500n

let decision_time_ns = 1e9 * t_rise
if t_fall > t_rise
  let decision_time_ns = 1e9 * t_fall
end
let cmp_pos = v_pos gt v_supply / 2
let cmp_neg = v_neg gt v_supply / 2
let energy_pj = -1e12 * charge * v_supply
let kickback_mv = 1e3 * (top_max - top_before)
if top_before - top_min > top_max - top_before
  let kickback_mv = 1e3 * (top_before - top_min)
end
let kickback_diff_mv = 1e3 * (diff_max - vin_pos)
if vin_pos - diff_min > diff_max - vin_pos
  let kickback_diff_mv = 1e3 * (vin_pos - diff_min)
end
echo "decision_time_ns = $&decision_time_ns"
echo "cmp_pos = $&cmp_pos"
echo "cmp_neg = $&cmp_neg"
echo "energy_pj = $&energy_pj"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
.endc

.end
