revtap test step: two test frames on one held input, the second judged

.include harness.spice

* near +5 mV, so that the 12-code shifts cross the MSB transition
.param vin=5.1m
vinp vinp_src 0 {vcm+vin/2}
vinn vinn_src 0 {vcm-vin/2}
vtest test 0 {vddd}
vpga_en pga_en 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

.control
save dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dtag1 dtag0 xdut.topp xdut.topn
tran 5n 21.5u 0 25n
rusage time

* the second frame starts at 11.25 us and puts codes A, B and C out in its cycles 18, 29 and 40
let code = (dout9 gt 0.5)*512 + (dout8 gt 0.5)*256 + (dout7 gt 0.5)*128 + (dout6 gt 0.5)*64 + (dout5 gt 0.5)*32 + (dout4 gt 0.5)*16 + (dout3 gt 0.5)*8 + (dout2 gt 0.5)*4 + (dout1 gt 0.5)*2 + (dout0 gt 0.5)
let tag = (dtag1 gt 0.5)*2 + (dtag0 gt 0.5)
let residue = (xdut.topp - xdut.topn)*1000

* A pass prints its code and tag only if DVALID is low 50 ns before its output cycle and high at
* the read, so a pass that is missing or late leaves them out and the post script fails.
meas tran valid_before_a find dvalid at=15.7u
meas tran valid_a find dvalid at=15.95u
if (valid_before_a lt 0.85) and (valid_a gt 0.85)
  meas tran code_a find code at=15.95u
  meas tran tag_a find tag at=15.95u
end
meas tran valid_before_b find dvalid at=18.45u
meas tran valid_b find dvalid at=18.7u
if (valid_before_b lt 0.85) and (valid_b gt 0.85)
  meas tran code_b find code at=18.7u
  meas tran tag_b find tag at=18.7u
end
meas tran valid_before_c find dvalid at=21.2u
meas tran valid_c find dvalid at=21.45u
if (valid_before_c lt 0.85) and (valid_c gt 0.85)
  meas tran code_c find code at=21.45u
  meas tran tag_c find tag at=21.45u
  meas tran residue_mv find residue at=21.45u
end
.endc

.end
