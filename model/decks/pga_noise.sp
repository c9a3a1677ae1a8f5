revtap model: PGA output noise at every gain, with the sampler's PGA pair in track and the arrays as its load

.include HEADER
.include NETLIST
.include CELLS/revtap_pga.spice
.option sparse

.param vcm=0.85 gain_code=0

* supplies, common-mode reference and static controls
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vmid mid 0 {vcm}
vpga_en pga_en 0 {vdd}
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code - 2*floor(gain_code/2))}

* inputs at the common mode through 1 kohm
vinp vinp_src 0 dc {vcm} ac 1
vinn vinn_src 0 {vcm}
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k

xpga vinp vinn outp outn pga_en gain1 gain0 mid vdda 0 revtap_pga

* sampler's PGA pair in track, arrays at the sampling pattern
vsample sample 0 {vddd}
xsampler vinp vinn outp outn topp topn sample pga_en vdda 0 revtap_sampler
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xcdac_p topp vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp mid mid 0 revtap_cdac
xcdac_n topn vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn mid mid 0 revtap_cdac

.control
* ngspice's own search can settle the amplifier with both outputs near ground where a power-up
* does not, so every operating point comes from 30 us of transient from rest.
set wr_vecnames
set wr_singlescale

* each noise run leaves its spectrum in the plot before its integrated totals
foreach code 0 1 2
  alterparam gain_code = $code
  reset
  optran 0 0 0 50n 30u 0
  noise v(outp,outn) vinp dec 20 10 100meg
  setplot previous
  wrdata pga_noise_{$code}.data onoise_spectrum
end
.endc

.end
