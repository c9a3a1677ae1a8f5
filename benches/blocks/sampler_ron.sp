revtap sampler on-resistance across the input range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/revtap_sampler.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.temp 27

* supplies and sample control
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcontrol control 0 {vdd}
xbuffer control 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

* both inputs at the swept level, top plates 1 mv below it
vcm vcm 0 0.85
vinp vinp vcm 0
vinn vinn vcm 0
etopp forcep 0 vcm 0 1
etopn forcen 0 vcm 0 1
voffsetp forcep meterp 1m
voffsetn forcen metern 1m
vmeterp meterp topp 0
vmetern metern topn 0

xsampler vinp vinn topp topn sample vdda 0 revtap_sampler

.control
set num_threads=1
save vcm i(vmeterp) i(vmetern)
dc vcm 0.35 1.35 0.005
let ronp = -1m / i(vmeterp)
let ronn = -1m / i(vmetern)
meas dc ronp_min min ronp
meas dc ronp_max max ronp
meas dc ronn_min min ronn
meas dc ronn_max max ronn
let ron_min_ohm = min(ronp_min, ronn_min)
let ron_max_ohm = max(ronp_max, ronn_max)
let ron_spread_ns = 5.9p * (ron_max_ohm - ron_min_ohm) / 1n
print ron_min_ohm ron_max_ohm ron_spread_ns
.endc
.end
