revtap PGA_EN and GAIN changed late in a track phase, one held input

.include harness.spice

* 50 mV held input; the PGA comes on at 0 dB late in the track phase of frame 1, 190 ns before
* the sample is taken, and goes to 12 dB at the same moment of frame 4, so that the next frame's
* sample follows each change as closely as a whole frame can
.param vin=50m
vinp vinp_src 0 {vcm+vin/2}
vinn vinn_src 0 {vcm-vin/2}
vtest test 0 0
vpga_en pga_en 0 PWL(0 0 7.56u 0 7.562u {vddd})
vgain1 gain1 0 PWL(0 0 22.56u 0 22.562u {vddd})
vgain0 gain0 0 0

.control
save dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid xdut.topp xdut.topn
tran 5n 35.5u 0 25n
rusage time

* frame k puts its code out from 5.25 us + k x 5 us
let code = (dout9 gt 0.5)*512 + (dout8 gt 0.5)*256 + (dout7 gt 0.5)*128 + (dout6 gt 0.5)*64 + (dout5 gt 0.5)*32 + (dout4 gt 0.5)*16 + (dout3 gt 0.5)*8 + (dout2 gt 0.5)*4 + (dout1 gt 0.5)*2 + (dout0 gt 0.5)
let residue = (xdut.topp - xdut.topn)*1000

* A frame prints its code only if DVALID is low 50 ns before its cycle 18 and high at the read,
* and the figures need all seven, so a frame that is missing or late leaves them out.
let frames_read = 0
foreach frame 0 1 2 3 4 5 6
  let read_time = 5.45u + $frame*5u
  let before_time = read_time - 250n
  meas tran valid_before find dvalid at=$&before_time
  meas tran valid_at_read find dvalid at=$&read_time
  if (valid_before lt 0.85) and (valid_at_read gt 0.85)
    meas tran code{$frame} find code at=$&read_time
    let frames_read = frames_read + 1
  end
end

* The first whole frame after each change must already give the code of the frame after it, and
* the PGA at 0 dB the code of the direct path within the PGA's own offset and gain error.
if frames_read eq 7
  meas tran residue_mv find residue at=35.45u
  let after_enable = abs(code2 - code3)
  let after_gain = abs(code5 - code6)
  let change_error_lsb = after_enable
  if after_gain > after_enable
    let change_error_lsb = after_gain
  end
  let direct_to_pga_lsb = code2 - code0
  echo "change_error_lsb = $&change_error_lsb"
  echo "direct_to_pga_lsb = $&direct_to_pga_lsb"
end
.endc

.end
