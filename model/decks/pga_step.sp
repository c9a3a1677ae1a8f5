revtap model: PGA closed-loop step at every gain, with the sampler's PGA pair in track and the arrays as its load

.include HEADER
.include NETLIST
.include CELLS/revtap_pga.spice

.param vcm=0.85 gain_code=0 step=20m

* supplies, common-mode reference and static controls
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vmid mid 0 {vcm}
vpga_en pga_en 0 {vdd}
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code - 2*floor(gain_code/2))}

* a step of 20 mV differential at the output, at 1 us
vinp vinp_src 0 PWL(0 {vcm} 1u {vcm} 1.001u {vcm + step/2^gain_code/2})
vinn vinn_src 0 PWL(0 {vcm} 1u {vcm} 1.001u {vcm - step/2^gain_code/2})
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
save outp outn
foreach code 0 1 2
  alterparam gain_code = $code
  reset
  optran 0 0 0 50n 30u 0
  tran 2n 6u 0 2n
  let output = v(outp) - v(outn)
  wrdata pga_step_{$code}.data output
end
.endc

.end
