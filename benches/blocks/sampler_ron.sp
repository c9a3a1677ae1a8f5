revtap sampler on-resistance across the input range

* supplies and sample control
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vcontrol control 0 {vddd}
xbuffer control 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

* both inputs at the swept level, top plates 1 mV below it
vcm vcm 0 0.85
vinp vinp vcm 0
vinn vinn vcm 0
etopp forcep 0 vcm 0 1
etopn forcen 0 vcm 0 1
voffsetp forcep meterp 1m
voffsetn forcen metern 1m
vmeterp meterp topp 0
vmetern metern topn 0

xsampler vinp vinn vinp vinn topp topn sample 0 vdda 0 revtap_sampler

* one side's array with its top-plate wire, charged apart to give the side capacitance
vside side 0 pwl(0 0 1n 1)
xarray side 0 0 0 0 0 0 0 0 0 0 0 0 revtap_cdac

.control
save vcm i(vmeterp) i(vmetern) i(vside)
tran 0.01n 2n
meas tran side_charge integ i(vside) from=0 to=2n
let side_pf = -1e12 * side_charge
set side = $&side_pf

dc vcm 0.35 1.35 0.005
rusage time
let ronp = -1m / i(vmeterp)
let ronn = -1m / i(vmetern)
meas dc ronp_min min ronp
meas dc ronp_max max ronp
meas dc ronn_min min ronn
meas dc ronn_max max ronn
let ron_min_ohm = min(ronp_min, ronn_min)
let ron_max_ohm = max(ronp_max, ronn_max)
let side_pf = $side
let ron_spread_ns = side_pf * 1e-3 * (ron_max_ohm - ron_min_ohm)
print ron_min_ohm ron_max_ohm ron_spread_ns side_pf
.endc

.end
