revtap sampler: P and N sampling time constants and the injection residue, arrays lumped

.param vddd=1.8
.csparam vddd={vddd}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* mode 0 holds, 1 tracks, 2 samples the staircase on the clock
vmode mode 0 1
vclock clock 0 pulse({vddd} 0 100n 0.5n 0.5n 49.5n 150n)
bcontrol control 0 v = v(mode) > 1.5 ? v(clock) : v(mode) * {vddd}
xsample control 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
vselect select 0 0
xselect select 0 0 vddd vddd pga_en sky130_fd_sc_hd__buf_2

* differential input about 0.85 V: a DC sweep, a 1 V ramp up and down, or 11 levels of 150 ns
vsweep sweep 0 dc 0.85 pwl(0 0.35 2n 0.35 12n 1.35 22n 0.35)
vstair stair 0 pwl(0 0.35
+ 155n 0.35 156n 0.45 305n 0.45 306n 0.55 455n 0.55 456n 0.65 605n 0.65 606n 0.75
+ 755n 0.75 756n 0.85 905n 0.85 906n 0.95 1055n 0.95 1056n 1.05 1205n 1.05 1206n 1.15
+ 1355n 1.15 1356n 1.25 1505n 1.25 1506n 1.35)
bdrivep drivep 0 v = v(mode) > 1.5 ? v(stair) : v(sweep)
bdriven driven 0 v = 1.7 - v(drivep)
vinp_meter drivep vinp 0
vinn_meter driven vinn 0
vpgap_meter drivep pgap 0
vpgan_meter driven pgan 0

* top plates held 1 mV below their inputs, or left floating for the staircase
eforcep forcep 0 drivep 0 1
eforcen forcen 0 driven 0 1
rforcep forcep offsetp 1m
rforcen forcen offsetn 1m
voffsetp offsetp meterp 1m
voffsetn offsetn metern 1m
vmeterp meterp topp 0
vmetern metern topn 0

* each side's array lumped: 262 units of 19.8 fF and the drawn array's 48 fF to ground at typical
carrayp topp 0 5.236p
carrayn topn 0 5.236p

xsampler vinp vinn pgap pgan topp topn sample pga_en vdda 0 revtap_sampler

.control
save i(vmeterp) i(vmetern) i(vinp_meter) i(vinn_meter) i(vpgap_meter) i(vpgan_meter) topp topn vinp vinn
set missing = 0

* capacitance on every node that the 1 V ramp moves, top plates forced along with their inputs:
* held, direct pair on, PGA pair on
* Leakage at fast and 85 C is a fair part of an off input's charge. Ramping up and back down
* visits every level for the same time, so the difference of the two charges leaves it out.
* Results pass between analyses as shell variables, since each analysis opens a new plot.
alter voffsetp dc = 0
alter voffsetn dc = 0
foreach state 0 1 2
    let mode_level = $state gt 0
    let select_level = vddd * ($state gt 1)
    alter vmode dc = $&mode_level
    alter vselect dc = $&select_level
    tran 0.05n 24n
    foreach node vmeterp vmetern vinp_meter vinn_meter vpgap_meter vpgan_meter
        let rising = 1e99
        let falling = 1e99
        meas tran rising integ i($node) from=2n to=12n
        meas tran falling integ i($node) from=12n to=22n
        if abs(rising) gt 1e98 or abs(falling) gt 1e98
            let count = $missing + 1
            set missing = $&count
        end
        let charge = abs(rising - falling) / 2
        set charge_{$node}_{$state} = $&charge
    end
end

* on-resistance of each side, the P input at the swept level and the N input mirrored
alter voffsetp dc = 1m
alter voffsetn dc = 1m
alter vmode dc = 1
foreach pair 1 2
    let select_level = vddd * ($pair gt 1)
    alter vselect dc = $&select_level
    if $pair eq 1
        set side_p = $charge_vmeterp_1
        set side_n = $charge_vmetern_1
    else
        set side_p = $charge_vmeterp_2
        set side_n = $charge_vmetern_2
    end
    dc vsweep 0.35 1.35 0.01
    let taup = $side_p * -1m / i(vmeterp)
    let taun = $side_n * -1m / i(vmetern)
    let worst = vecmax(abs(taup - taun)) * 1e9
    set skew_{$pair} = $&worst
    let ron = -1m / i(vmeterp)
    let ron_n = -1m / i(vmetern)
    let worst = (vecmax(ron) + vecmax(ron_n) + abs(vecmax(ron) - vecmax(ron_n))) / 2
    set ron_max_{$pair} = $&worst
end

* staircase sampled by the direct pair, each level read at the end of its hold
alter vselect dc = 0
alter vmode dc = 2
alter rforcep = 1e12
alter rforcen = 1e12
tran 0.1n 1650n
let input = vector(11)
let error = vector(11)
let level = 0
while level lt 11
    let at_time = level * 150e-9 + 148e-9
    let held = vector(4)
    let index = 0
    foreach node topp topn vinp vinn
        let level_v = 1e99
        meas tran level_v find v($node) at=$&at_time
        if abs(level_v) gt 1e98
            let count = $missing + 1
            set missing = $&count
        end
        let held[index] = level_v
        let index = index + 1
    end
    let input[level] = held[2] - held[3]
    let error[level] = held[0] - held[1] - input[level]
    let level = level + 1
end

* straight-line fit of the error against the input
let mean_input = mean(input)
let mean_error = mean(error)
let slope = mean((input - mean_input) * (error - mean_error)) / mean((input - mean_input) ^ 2)
let fit = mean_error + slope * (input - mean_input)
let residue_mv = vecmax(abs(error - fit)) * 1e3
let residue_lsb = residue_mv / 1.83
let injection_offset_mv = mean_error * 1e3
let injection_gain_ppm = slope * 1e6

let direct_skew_ns = $skew_1
let pga_skew_ns = $skew_2
let skew_ns = (direct_skew_ns + pga_skew_ns + abs(direct_skew_ns - pga_skew_ns)) / 2
let direct_ron_max_ohm = $ron_max_1
let pga_ron_max_ohm = $ron_max_2
let c_topp_on_pf = $charge_vmeterp_1 * 1e12
let c_topn_on_pf = $charge_vmetern_1 * 1e12
let c_topp_off_pf = $charge_vmeterp_0 * 1e12
let c_topn_off_pf = $charge_vmetern_0 * 1e12
let c_vinp_on_ff = $charge_vinp_meter_1 * 1e15
let c_vinn_on_ff = $charge_vinn_meter_1 * 1e15
let c_vinp_off_ff = $charge_vinp_meter_0 * 1e15
let c_vinn_off_ff = $charge_vinn_meter_0 * 1e15
let c_pgap_off_ff = $charge_vpgap_meter_0 * 1e15
let c_pgan_off_ff = $charge_vpgan_meter_0 * 1e15
let c_topp_pga_on_pf = $charge_vmeterp_2 * 1e12
let c_topn_pga_on_pf = $charge_vmetern_2 * 1e12
let c_pgap_on_ff = $charge_vpgap_meter_2 * 1e15
let c_pgan_on_ff = $charge_vpgan_meter_2 * 1e15
if $missing > 0
    echo "measures not found: $missing"
else
    print skew_ns direct_skew_ns pga_skew_ns direct_ron_max_ohm pga_ron_max_ohm
    print c_topp_on_pf c_topn_on_pf c_topp_pga_on_pf c_topn_pga_on_pf c_topp_off_pf c_topn_off_pf
    print c_vinp_on_ff c_vinn_on_ff c_vinp_off_ff c_vinn_off_ff c_pgap_on_ff c_pgan_on_ff c_pgap_off_ff c_pgan_off_ff
    print residue_mv residue_lsb injection_offset_mv injection_gain_ppm
end
.endc

.end
