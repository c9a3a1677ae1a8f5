revtap core: decisions on half an LSB of either sign, with the arrays on the inputs

.param vddd=1.8 vrefp=1.35 vrefn=0.35 vcm=0.85
* bottom-plate step that leaves about 0.9 mV, half an LSB, between the top plates
.param step=0.95m
.csparam vdd={vdd}
.csparam vddd={vddd}

* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* 4 MHz clock through 50 ohm, strobes from 125 ns in each cycle
vclk clk_src 0 PULSE(0 {vddd} 0 2n 2n 123n 250n)
rclk clk_src clk 50

* logic inputs through kit buffers, extension unit at code 0
ven en_in 0 {vddd}
xbuf_en en_in 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2
vext0 ext0_in 0 {vddd}
xbuf_ext0 ext0_in 0 0 vddd vddd ext0 sky130_fd_sc_hd__buf_2
xbuf_ext1 0 0 0 vddd vddd ext1 sky130_fd_sc_hd__buf_2
xbuf_ext2 0 0 0 vddd vddd ext2 sky130_fd_sc_hd__buf_2
xbuf_ext3 0 0 0 vddd vddd ext3 sky130_fd_sc_hd__buf_2

* arrays, 256 binary units a side lumped, moved on their bottom plates through 200 ohm
* Signs in cycles 0 to 4: +, -, +, -, +, each set just after the rising edge, so that every
* judged decision moves CMP.
vbot_p bot_p_src 0 PWL(0 0 5n 0 6n {step/2} 255n {step/2} 256n {-step/2} 505n {-step/2} 506n {step/2}
+ 755n {step/2} 756n {-step/2} 1005n {-step/2} 1006n {step/2})
vbot_n bot_n_src 0 PWL(0 0 5n 0 6n {-step/2} 255n {-step/2} 256n {step/2} 505n {step/2} 506n {-step/2}
+ 755n {-step/2} 756n {step/2} 1005n {step/2} 1006n {-step/2})
rbot_p bot_p_src bot_p 200
rbot_n bot_n_src bot_n 200
xarray_p topp bot_p sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xarray_n topn bot_n sky130_fd_pr__cap_mim_m3_1 w=48 l=48
cwire_p topp 0 54f $ the drawn array's 48 fF and the 6 fF line between blocks
cwire_n topn 0 54f $ as cwire_p
rbias_p topp vcm_src 1G
rbias_n topn vcm_src 1G
vvcm vcm_src 0 {vcm}

* extension units on their taps, test banks on MID
xext_p topp bep sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xext_n topn ben sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank_p topp mid sky130_fd_pr__cap_mim_m3_1 w=3 l=18.75
xbank_n topn mid sky130_fd_pr__cap_mim_m3_1 w=3 l=18.75

xcore topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core

* decision into the logic's kit buffer
xbuf_cmp cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_1
cwire_cmp cmp 0 5f

.control
save clk cmp topp topn vdda vvdda#branch
tran 0.1n 1.25u
rusage time

let vdiff = (topp - topn)*1000
let half_clock = vddd/2
let half_supply = vdd/2

* top-plate difference just before each strobe
meas tran input1_mv find vdiff at=374n
meas tran input2_mv find vdiff at=624n
meas tran input3_mv find vdiff at=874n
meas tran input4_mv find vdiff at=1124n

* decision 120 ns into each strobe, and its time from the falling clock
* A decision that never moves CMP keeps the whole half period as its time.
let time_fall1 = 125n
let time_rise2 = 125n
let time_fall3 = 125n
let time_rise4 = 125n
meas tran cmp1 find cmp at=495n
meas tran cmp2 find cmp at=745n
meas tran cmp3 find cmp at=995n
meas tran cmp4 find cmp at=1245n
meas tran time_fall1 trig clk val=$&half_clock fall=2 targ cmp val=$&half_supply fall=1 td=374n
meas tran time_rise2 trig clk val=$&half_clock fall=3 targ cmp val=$&half_supply rise=1 td=624n
meas tran time_fall3 trig clk val=$&half_clock fall=4 targ cmp val=$&half_supply fall=1 td=874n
meas tran time_rise4 trig clk val=$&half_clock fall=5 targ cmp val=$&half_supply rise=1 td=1124n
meas tran supply_charge integ vvdda#branch from=500n to=1000n

let high = 0.9*vdd
let low = 0.1*vdd
let wrong1 = (cmp1 gt low) + (input1_mv gt 0)
let wrong2 = (cmp2 lt high) + (input2_mv lt 0)
let wrong3 = (cmp3 gt low) + (input3_mv gt 0)
let wrong4 = (cmp4 lt high) + (input4_mv lt 0)
let wrong_decisions = wrong1 + wrong2 + wrong3 + wrong4

let smallest = abs(input1_mv)
let smallest = (smallest + abs(input2_mv) - abs(smallest - abs(input2_mv)))/2
let smallest = (smallest + abs(input3_mv) - abs(smallest - abs(input3_mv)))/2
let smallest = (smallest + abs(input4_mv) - abs(smallest - abs(input4_mv)))/2
let largest = abs(input1_mv)
let largest = (largest + abs(input2_mv) + abs(largest - abs(input2_mv)))/2
let largest = (largest + abs(input3_mv) + abs(largest - abs(input3_mv)))/2
let largest = (largest + abs(input4_mv) + abs(largest - abs(input4_mv)))/2
let decision_ns = time_fall1
let decision_ns = (decision_ns + time_rise2 + abs(decision_ns - time_rise2))/2
let decision_ns = (decision_ns + time_fall3 + abs(decision_ns - time_fall3))/2
let decision_ns = (decision_ns + time_rise4 + abs(decision_ns - time_rise4))/2
let decision_ns = decision_ns*1e9
* two cycles of VDDA charge, comparator and select drivers together
let energy_pj = -supply_charge*vdd/2*1e12
let input_min_mv = smallest
let input_max_mv = largest
print wrong_decisions decision_ns input_min_mv input_max_mv energy_pj
.endc

.end
