revtap final residue: one frame, the top-plate difference left after bit 0

.include harness.spice

* centre of code 511 at about 540 codes a volt
.param lsb={1/540}
vinp vinp_src 0 {vcm-0.25*lsb}
vinn vinn_src 0 {vcm+0.25*lsb}
vtest test 0 0
vpga_en pga_en 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

.control
save dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid xdut.topp xdut.topn
tran 5n 5.5u 0 25n
rusage time
* frame 0 puts its code out from 5.25 us and holds its last DAC state until 5.5 us
let code = (dout9 gt 0.5)*512 + (dout8 gt 0.5)*256 + (dout7 gt 0.5)*128 + (dout6 gt 0.5)*64 + (dout5 gt 0.5)*32 + (dout4 gt 0.5)*16 + (dout3 gt 0.5)*8 + (dout2 gt 0.5)*4 + (dout1 gt 0.5)*2 + (dout0 gt 0.5)
let residue = (xdut.topp - xdut.topn)*1000

* The frame prints its figures only if DVALID is low 50 ns before its cycle 18 and high at the
* read, so a frame that is missing or late leaves the row without a figure.
meas tran valid_before find dvalid at=5.2u
meas tran valid_at_read find dvalid at=5.45u
if (valid_before lt 0.85) and (valid_at_read gt 0.85)
  meas tran code0 find code at=5.45u
  meas tran residue_mv find residue at=5.45u
  let residue_abs_mv = abs(residue_mv)
  print residue_abs_mv
end
.endc

.end
