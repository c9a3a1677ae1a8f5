revtap model: bit group capacitances, top-plate parasitic and tap levels

.include HEADER
.include NETLIST

.param vcm=0.85

* supplies and references through 100 ohm
vvdda vdda 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* top plates at the operating common mode, driven differentially in the ac run
vtopp topp 0 dc {vcm} ac 0.5
vtopn topn 0 dc {vcm} ac 0.5 180

* sampler open, inputs through 1 kohm
vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k
xsampler vinp vinn vinp vinn topp topn 0 0 vdda 0 revtap_sampler

* bottom plates at the sampling pattern, one meter a group
vbp7 bp7 0 {vrefn}
vbp6 bp6 0 {vrefp}
vbp5 bp5 0 {vrefp}
vbp4 bp4 0 {vrefp}
vbp3 bp3 0 {vrefp}
vbp2 bp2 0 {vrefp}
vbp1 bp1 0 {vrefp}
vbp0 bp0 0 {vrefp}
vbpe bpe 0 {vrefp}
vbpt2 bpt2 0 {vcm}
vbpt4 bpt4 0 {vcm}
vbn7 bn7 0 {vrefp}
vbn6 bn6 0 {vrefn}
vbn5 bn5 0 {vrefn}
vbn4 bn4 0 {vrefn}
vbn3 bn3 0 {vrefn}
vbn2 bn2 0 {vrefn}
vbn1 bn1 0 {vrefn}
vbn0 bn0 0 {vrefn}
vbne bne 0 {vrefn}
vbnt2 bnt2 0 {vcm}
vbnt4 bnt4 0 {vcm}
xcdac_p topp bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bpt2 bpt4 0 revtap_cdac
xcdac_n topn bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne bnt2 bnt4 0 revtap_cdac

* core in reset as it is while the DAC moves, extension code 0
vclk clk 0 {vddd}
vcmp_en cmp_en 0 {vddd}
vext0 ext0 0 {vddd}
vext1 ext1 0 0
vext2 ext2 0 0
vext3 ext3 0 0
xcore topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core

.control
set wr_vecnames
set wr_singlescale

op
let vrefp_v = v(vrefp)
let t3_v = v(xcore.t3)
let mid_v = v(mid)
let t1_v = v(xcore.t1)
let vrefn_v = v(vrefn)
wrdata taps.data vrefp_v t3_v mid_v t1_v vrefn_v

* charge currents at 1 MHz, imaginary parts only
ac lin 1 1meg 1meg
let q_top_p = imag(i(vtopp))
let q_p7 = imag(i(vbp7))
let q_p6 = imag(i(vbp6))
let q_p5 = imag(i(vbp5))
let q_p4 = imag(i(vbp4))
let q_p3 = imag(i(vbp3))
let q_p2 = imag(i(vbp2))
let q_p1 = imag(i(vbp1))
let q_p0 = imag(i(vbp0))
let q_pe = imag(i(vbpe))
let q_pt2 = imag(i(vbpt2))
let q_pt4 = imag(i(vbpt4))
let q_top_n = imag(i(vtopn))
let q_n7 = imag(i(vbn7))
let q_n6 = imag(i(vbn6))
let q_n5 = imag(i(vbn5))
let q_n4 = imag(i(vbn4))
let q_n3 = imag(i(vbn3))
let q_n2 = imag(i(vbn2))
let q_n1 = imag(i(vbn1))
let q_n0 = imag(i(vbn0))
let q_ne = imag(i(vbne))
let q_nt2 = imag(i(vbnt2))
let q_nt4 = imag(i(vbnt4))
wrdata charges.data q_top_p q_p7 q_p6 q_p5 q_p4 q_p3 q_p2 q_p1 q_p0 q_pe q_pt2 q_pt4 q_top_n q_n7 q_n6 q_n5 q_n4 q_n3 q_n2 q_n1 q_n0 q_ne q_nt2 q_nt4
.endc

.end
