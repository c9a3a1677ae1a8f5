revtap sampler tracking, charge injection and hold droop
.include ../cells/revtap_sampler.spice
.option reltol=1e-4 vntol=1e-7

* previous sample, sampled level, level held during conversion
.param vpa=0.35 vna=1.35 vpb=1.35 vnb=0.35 vpc=1.35 vnc=0.35

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* sample control through the kit buffer
* Track from 0 to 1 us, hold, track for 2 us from 1.5 us, open at 3.5 us.
vcontrol control 0 pwl(0 0 10n 0 10.1n {vdd} 1u {vdd} 1.0001u 0 1.5u 0 1.5001u {vdd} 3.5u {vdd} 3.5001u 0)
xbuffer control 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

* inputs through 1 kohm
vsourcep sourcep 0 pwl(0 {vpa} 1.2u {vpa} 1.201u {vpb} 3.8u {vpb} 3.801u {vpc})
vsourcen sourcen 0 pwl(0 {vna} 1.2u {vna} 1.201u {vnb} 3.8u {vnb} 3.801u {vnc})
rsourcep sourcep vinp 1k
rsourcen sourcen vinn 1k

* The unselected second pair sits at the far end of the range from the plate it faces, so any
* conduction through it shows in the tracking error and the droop.
vpgap pgap 0 {vnb}
vpgan pgan 0 {vpb}
xsampler vinp vinn pgap pgan topp topn sample 0 vdda 0 revtap_sampler

* positive array, 262 units of 3 x 3 um lumped into four plates
xarrayp1 topp 0 sky130_fd_pr__cap_mim_m3_1 w=25.34 l=25.34
xarrayp2 topp 0 sky130_fd_pr__cap_mim_m3_1 w=25.34 l=25.34
xarrayp3 topp 0 sky130_fd_pr__cap_mim_m3_1 w=25.34 l=25.34
xarrayp4 topp 0 sky130_fd_pr__cap_mim_m3_1 w=25.34 l=25.34
cwirep topp 0 54f $ the drawn array's 48 fF and the 6 fF line to the comparator
xcomparatorp 0 topp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator input gate

* negative array
xarrayn1 topn 0 sky130_fd_pr__cap_mim_m3_1 w=25.34 l=25.34
xarrayn2 topn 0 sky130_fd_pr__cap_mim_m3_1 w=25.34 l=25.34
xarrayn3 topn 0 sky130_fd_pr__cap_mim_m3_1 w=25.34 l=25.34
xarrayn4 topn 0 sky130_fd_pr__cap_mim_m3_1 w=25.34 l=25.34
cwiren topn 0 54f $ as cwirep
xcomparatorn 0 topn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator input gate

.control
set num_threads=1
save sourcep sourcen topp topn xsampler.gn xsampler.gp

* full-scale step, then injection at (1.35, 0.35)
tran 0.5n 3.8u
rusage time
let errorp = v(topp) - v(sourcep)
let errorn = v(topn) - v(sourcen)
let differential = v(topp) - v(topn)
meas tran gate_fall_s trig v(xsampler.gn) val=1.35 fall=2 targ v(xsampler.gn) val=0.15 fall=2
meas tran gate_rise_s trig v(xsampler.gp) val=0.15 rise=2 targ v(xsampler.gp) val=1.35 rise=2
meas tran track_err_p find errorp at=3.499u
meas tran track_err_n find errorn at=3.499u
meas tran after_hi find differential at=3.7u
meas tran side_hi find errorp at=3.7u
let gate_fall_ns = gate_fall_s / 1n
let gate_rise_ns = gate_rise_s / 1n
let track_err_mv = 1000 * max(abs(track_err_p), abs(track_err_n))
let inj_hi_mv = 1000 * (after_hi - 1)
let inj_side_hi_mv = 1000 * side_hi
print gate_fall_ns gate_rise_ns
set track_hi = $&track_err_mv
set inj_hi = $&inj_hi_mv
set side_hi = $&inj_side_hi_mv

* injection at (0.35, 1.35)
alterparam vpa=1.35
alterparam vna=0.35
alterparam vpb=0.35
alterparam vnb=1.35
alterparam vpc=0.35
alterparam vnc=1.35
reset
tran 0.5n 3.8u
rusage time
let errorp = v(topp) - v(sourcep)
let errorn = v(topn) - v(sourcen)
let differential = v(topp) - v(topn)
meas tran track_err_p find errorp at=3.499u
meas tran track_err_n find errorn at=3.499u
meas tran after_lo find differential at=3.7u
meas tran side_lo find errorp at=3.7u
let track_err_mv = max($track_hi, 1000 * max(abs(track_err_p), abs(track_err_n)))
let inj_lo_mv = 1000 * (after_lo - (0.35 - 1.35))
let inj_side_lo_mv = 1000 * side_lo
set track_all = $&track_err_mv
set inj_lo = $&inj_lo_mv
set side_lo = $&inj_side_lo_mv

* injection at (0.85, 0.85), then hold with the inputs at full scale
alterparam vpa=0.35
alterparam vna=1.35
alterparam vpb=0.85
alterparam vnb=0.85
alterparam vpc=1.35
alterparam vnc=0.35
reset
tran 0.5n 14.5u 0 10n
rusage time
let errorp = v(topp) - v(sourcep)
let errorn = v(topn) - v(sourcen)
let differential = v(topp) - v(topn)
meas tran after_mid find differential at=3.7u
meas tran side_mid find errorp at=3.7u
meas tran hold_start_p find v(topp) at=4u
meas tran hold_end_p find v(topp) at=14.5u
meas tran hold_start_n find v(topn) at=4u
meas tran hold_end_n find v(topn) at=14.5u
let inj_mid_mv = 1000 * after_mid
let inj_side_mid_mv = 1000 * side_mid
let droop_p_mv = 1000 * (hold_end_p - hold_start_p)
let droop_n_mv = 1000 * (hold_end_n - hold_start_n)
let droop_mv = max(abs(droop_p_mv), abs(droop_n_mv))

* straight line through the three differential errors
let track_err_mv = $track_all
let inj_hi_mv = $inj_hi
let inj_lo_mv = $inj_lo
let inj_side_hi_mv = $side_hi
let inj_side_lo_mv = $side_lo
let fit_mid = (inj_hi_mv + inj_mid_mv + inj_lo_mv) / 3
let fit_slope = (inj_hi_mv - inj_lo_mv) / 2
let res_hi = inj_hi_mv - fit_mid - fit_slope
let res_mid = inj_mid_mv - fit_mid
let res_lo = inj_lo_mv - fit_mid + fit_slope
let inj_residue_mv = max(max(abs(res_hi), abs(res_mid)), abs(res_lo))
let inj_gain_mv = 2 * fit_slope
print track_err_mv inj_hi_mv inj_mid_mv inj_lo_mv inj_residue_mv inj_gain_mv
print inj_side_hi_mv inj_side_mid_mv inj_side_lo_mv
print droop_p_mv droop_n_mv droop_mv
.endc
.end
