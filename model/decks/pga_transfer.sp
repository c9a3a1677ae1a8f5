revtap model: PGA DC transfer at every gain

.include HEADER
.include NETLIST
.include CELLS/revtap_pga.spice

.param vcm=0.85 gain_code=0

* supplies, common-mode reference and static controls
vvdda vdda 0 {vdd}
vmid mid 0 {vcm}
vpga_en pga_en 0 {vdd}
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code - 2*floor(gain_code/2))}

* differential input swept about the common mode, through 1 kohm a side
vdifference difference 0 0
vcommon common 0 {vcm}
einp vinp_src common difference 0 0.5
einn vinn_src common difference 0 -0.5
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k

xpga vinp vinn outp outn pga_en gain1 gain0 mid vdda 0 revtap_pga

.control
* ngspice's own search can settle the amplifier with both outputs near ground where a power-up
* does not, so every operating point comes from 10 us of transient from rest. The PGA starts
* within 1.7 us at every corner, and 30 us moved no point of the sweep by more than 20 uV.
set wr_vecnames
set wr_singlescale
save vinp vinn outp outn

* 1.05 V over the gain, past the converter's full scale at the output
foreach code 0 1 2
  alterparam gain_code = $code
  reset
  optran 0 0 0 50n 10u 0
  let span = 1.05/2^$code
  let resolution = span/17.5
  dc vdifference -$&span $&span $&resolution
  let input = v(vinp) - v(vinn)
  let output = v(outp) - v(outn)
  wrdata pga_transfer_{$code}.data input output
end
.endc

.end
