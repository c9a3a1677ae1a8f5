revtap drivers: bottom-plate and bank settling on the real arrays, MID from the core's string

.param vcm=0.85
* input steps during track that kick the bank plates, differential at 1 us, common mode at 2 us
.param step_diff=20m step_common=20m

* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* inputs through 1 kohm
vinp vinp_src 0 PWL(0 {vcm} 1u {vcm} 1.002u {vcm+step_diff/2} 2u {vcm+step_diff/2} 2.002u {vcm+step_diff/2+step_common})
vinn vinn_src 0 PWL(0 {vcm} 1u {vcm} 1.002u {vcm-step_diff/2} 2u {vcm-step_diff/2} 2.002u {vcm-step_diff/2+step_common})
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k

* track until 4 us, then hold
vsample sample_in 0 PWL(0 {vddd} 4u {vddd} 4.0001u 0)

* from the sampling pattern, each DAC bit toggles out and back, one edge a microsecond from 5 us
vdac7 dac7_in 0 PWL(0 {vddd} 5u {vddd} 5.0001u 0 6u 0 6.0001u {vddd})
vdac6 dac6_in 0 PWL(0 0 7u 0 7.0001u {vddd} 8u {vddd} 8.0001u 0)
vdac5 dac5_in 0 PWL(0 0 9u 0 9.0001u {vddd} 10u {vddd} 10.0001u 0)
vdac4 dac4_in 0 PWL(0 0 11u 0 11.0001u {vddd} 12u {vddd} 12.0001u 0)
vdac3 dac3_in 0 PWL(0 0 13u 0 13.0001u {vddd} 14u {vddd} 14.0001u 0)
vdac2 dac2_in 0 PWL(0 0 15u 0 15.0001u {vddd} 16u {vddd} 16.0001u 0)
vdac1 dac1_in 0 PWL(0 0 17u 0 17.0001u {vddd} 18u {vddd} 18.0001u 0)
vdac0 dac0_in 0 PWL(0 0 19u 0 19.0001u {vddd} 20u {vddd} 20.0001u 0)

* logic outputs through kit buffers; bank at MID, extension unit at code 0, comparator idle
xbuf_sample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xbuf_dac7 dac7_in 0 0 vddd vddd dac7 sky130_fd_sc_hd__buf_2
xbuf_dac6 dac6_in 0 0 vddd vddd dac6 sky130_fd_sc_hd__buf_2
xbuf_dac5 dac5_in 0 0 vddd vddd dac5 sky130_fd_sc_hd__buf_2
xbuf_dac4 dac4_in 0 0 vddd vddd dac4 sky130_fd_sc_hd__buf_2
xbuf_dac3 dac3_in 0 0 vddd vddd dac3 sky130_fd_sc_hd__buf_2
xbuf_dac2 dac2_in 0 0 vddd vddd dac2 sky130_fd_sc_hd__buf_2
xbuf_dac1 dac1_in 0 0 vddd vddd dac1 sky130_fd_sc_hd__buf_2
xbuf_dac0 dac0_in 0 0 vddd vddd dac0 sky130_fd_sc_hd__buf_2
xbuf_bank_up 0 0 0 vddd vddd bank_up sky130_fd_sc_hd__buf_2
xbuf_bank_dn 0 0 0 vddd vddd bank_dn sky130_fd_sc_hd__buf_2
xbuf_ext0 vddd 0 0 vddd vddd ext0 sky130_fd_sc_hd__buf_2
xbuf_ext1 0 0 0 vddd vddd ext1 sky130_fd_sc_hd__buf_2
xbuf_ext2 0 0 0 vddd vddd ext2 sky130_fd_sc_hd__buf_2
xbuf_ext3 0 0 0 vddd vddd ext3 sky130_fd_sc_hd__buf_2
xbuf_cmp_en 0 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2
vclk clk_src 0 0
rclk clk_src clk 50

xsampler vinp vinn vinp vinn topp topn sample 0 vdda 0 revtap_sampler
xdrivers dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 bank_up bank_dn
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ btp2 btp4 btn2 btn4 mid vrefp vrefn vdda 0 revtap_drivers
xcdac_p topp bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bep btp2 btp4 0 revtap_cdac
xcdac_n topn bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 ben btn2 btn4 0 revtap_cdac
xcore topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core
xbuf_cmp cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_1

.control
save topp topn mid btp2 btp4 btn2 btn4
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
tran 0.1n 21u 0 1n
rusage time

let top_diff = topp - topn
let top_common = (topp + topn)/2
let bank_diff = btp4 - btn4
let bank_common = (btp4 + btn4)/2

* differential time constant
* The top plate follows the input more slowly than the bank plate recovers, so the tail shows
* the top plate. The first-order balance tau*y(t) + integral(y) = k*tau*x(t) is solved instead,
* with k*tau from the whole step and tau at the time the top plate is halfway.
meas tran top_before find top_diff at=0.99u
meas tran top_after find top_diff at=1.9u
meas tran bank_before find bank_diff at=0.99u
let top_move = top_diff - top_before
let bank_kick = bank_diff - bank_before
let halfway = (top_after - top_before)/2
meas tran time_half when top_move=$&halfway td=1u cross=1
meas tran kick_half find bank_kick at=$&time_half
meas tran area_half integ bank_kick from=1u to=$&time_half
meas tran area_total integ bank_kick from=1u to=1.9u
let coupled_tau = area_total/(2*halfway)
let bank_tau_diff_ns = 1e9*(coupled_tau*halfway - area_half)/kick_half

* common-mode time constant
* MID recovers far more slowly than the top plate moves, so the tail 60 to 160 ns after the step gives it.
meas tran common_before find bank_common at=1.99u
meas tran common_early find bank_common at=2.06u
meas tran common_late find bank_common at=2.16u
let bank_tau_cm_ns = 100/ln((common_early - common_before)/(common_late - common_before))

* every plate 100 ns after each DAC edge, against its level 950 ns after the edge
let plate7 = 0
let plate6 = 0
let plate5 = 0
let plate4 = 0
let plate3 = 0
let plate2 = 0
let plate1 = 0
let plate0 = 0
let bank = 0
let top = 0
foreach edge 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let near = $edge*1e-6 + 100e-9
  let far = $edge*1e-6 + 950e-9
  foreach bit 7 6 5 4 3 2 1 0
    meas tran p_near find bp$bit at=$&near
    meas tran p_far find bp$bit at=$&far
    meas tran n_near find bn$bit at=$&near
    meas tran n_far find bn$bit at=$&far
    let plate$bit = max(plate$bit, max(abs(p_near - p_far), abs(n_near - n_far)))
  end
  foreach plate btp2 btp4 btn2 btn4
    meas tran b_near find $plate at=$&near
    meas tran b_far find $plate at=$&far
    let bank = max(bank, abs(b_near - b_far))
  end
  meas tran t_near find top_diff at=$&near
  meas tran t_far find top_diff at=$&far
  let top = max(top, abs(t_near - t_far))
end

let settle_b7_mv = 1e3*plate7
let settle_b6_mv = 1e3*plate6
let settle_b5_mv = 1e3*plate5
let settle_b4_mv = 1e3*plate4
let settle_b3_mv = 1e3*plate3
let settle_b2_mv = 1e3*plate2
let settle_b1_mv = 1e3*plate1
let settle_b0_mv = 1e3*plate0
let settle_bank_mv = 1e3*bank
let settle_top_mv = 1e3*top
print settle_b7_mv settle_b6_mv settle_b5_mv settle_b4_mv settle_b3_mv settle_b2_mv settle_b1_mv settle_b0_mv
print settle_bank_mv settle_top_mv bank_tau_diff_ns bank_tau_cm_ns
.endc

.end
