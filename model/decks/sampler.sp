revtap model: sampler on-resistance across the input range and charge injection at three inputs

.include HEADER
.include NETLIST
.include KIT_CELLS

.param vcm=0.85

* supplies and references through 100 ohm
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* inputs through 1 kohm, common level swept in the dc run, differential steps in the transient
* Track at (1.35, 0.35), (0.85, 0.85) and (0.35, 1.35) for 2 us each, opening at 2, 4.5 and 7 us.
vcm common 0 {vcm}
vstepp inp_src common dc 0 PWL(0 0 10n 0 10.1n 0.5 2.3u 0.5 2.3001u 0 4.8u 0 4.8001u -0.5)
vstepn inn_src common dc 0 PWL(0 0 10n 0 10.1n -0.5 2.3u -0.5 2.3001u 0 4.8u 0 4.8001u 0.5)
rvinp inp_src vinp 1k
rvinn inn_src vinn 1k

* sample control through the kit buffer
vsample sample_in 0 PWL(0 {vddd} 2u {vddd} 2.0001u 0 2.5u 0 2.5001u {vddd} 4.5u {vddd} 4.5001u 0 5u 0 5.0001u {vddd} 7u {vddd} 7.0001u 0)
xbuf_sample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xsampler vinp vinn vinp vinn topp topn sample 0 vdda 0 revtap_sampler

* The dc run holds each top plate 1 mV below its input through an ideal switch, which opens at
* 1 ns in the transient and leaves the top plates to the sampler.
vswitch control 0 PWL(0 1 1n 1 1.1n 0)
epforce forcep 0 vinp 0 1
vpoffset forcep meterp 1m
vpmeter meterp switchp 0
spforce switchp topp control 0 ideal
enforce forcen 0 vinn 0 1
vnoffset forcen metern 1m
vnmeter metern switchn 0
snforce switchn topn control 0 ideal
.model ideal sw vt=0.5 vh=0 ron=1m roff=1e15

* arrays at the sampling pattern, core idle
xcdac_p topp vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp mid mid 0 revtap_cdac
xcdac_n topn vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn mid mid 0 revtap_cdac
vclk clk 0 {vddd}
vcmp_en cmp_en 0 0
vext0 ext0 0 {vddd}
vext1 ext1 0 0
vext2 ext2 0 0
vext3 ext3 0 0
xcore topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core

.control
set wr_vecnames
set wr_singlescale
save common vinp vinn topp topn inp_src inn_src i(vpmeter) i(vnmeter)

dc vcm 0.35 1.35 5m
let drop_p = v(vinp) - v(topp)
let drop_n = v(vinn) - v(topn)
let current_p = -i(vpmeter)
let current_n = -i(vnmeter)
wrdata ron.data drop_p current_p drop_n current_n

tran 1n 7.25u 0 5n
let error_p = v(topp) - v(inp_src)
let error_n = v(topn) - v(inn_src)
wrdata injection.data error_p error_n
.endc

.end
