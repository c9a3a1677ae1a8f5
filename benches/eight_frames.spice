* eight normal frames at the inputs vin0 to vin7; each input settles in cycle 19 of the frame before

vinp vinp_src 0 PWL(0 {vcm+vin0/2}
+ 5.520u {vcm+vin0/2} 5.540u {vcm+vin1/2}
+ 10.520u {vcm+vin1/2} 10.540u {vcm+vin2/2}
+ 15.520u {vcm+vin2/2} 15.540u {vcm+vin3/2}
+ 20.520u {vcm+vin3/2} 20.540u {vcm+vin4/2}
+ 25.520u {vcm+vin4/2} 25.540u {vcm+vin5/2}
+ 30.520u {vcm+vin5/2} 30.540u {vcm+vin6/2}
+ 35.520u {vcm+vin6/2} 35.540u {vcm+vin7/2})
vinn vinn_src 0 PWL(0 {vcm-vin0/2}
+ 5.520u {vcm-vin0/2} 5.540u {vcm-vin1/2}
+ 10.520u {vcm-vin1/2} 10.540u {vcm-vin2/2}
+ 15.520u {vcm-vin2/2} 15.540u {vcm-vin3/2}
+ 20.520u {vcm-vin3/2} 20.540u {vcm-vin4/2}
+ 25.520u {vcm-vin4/2} 25.540u {vcm-vin5/2}
+ 30.520u {vcm-vin5/2} 30.540u {vcm-vin6/2}
+ 35.520u {vcm-vin6/2} 35.540u {vcm-vin7/2})
vtest test 0 0
vpga_en pga_en 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

.control
save dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid xdut.topp xdut.topn
tran 5n 40.5u 0 25n
rusage time

* frame k puts its code out in cycle 18, from 5.25 us + k x 5 us, and holds its last DAC state
let code = (dout9 gt 0.5)*512 + (dout8 gt 0.5)*256 + (dout7 gt 0.5)*128 + (dout6 gt 0.5)*64 + (dout5 gt 0.5)*32 + (dout4 gt 0.5)*16 + (dout3 gt 0.5)*8 + (dout2 gt 0.5)*4 + (dout1 gt 0.5)*2 + (dout0 gt 0.5)
let residue = (xdut.topp - xdut.topn)*1000

* A frame prints its code and residue only if DVALID is low 50 ns before its cycle 18 and high at
* the read, so a frame that is missing or late leaves a code out and the post script fails.
let frames_read = 0
foreach frame 0 1 2 3 4 5 6 7
  let read_time = 5.45u + $frame*5u
  let before_time = read_time - 250n
  meas tran valid_before find dvalid at=$&before_time
  meas tran valid_at_read find dvalid at=$&read_time
  if (valid_before lt 0.85) and (valid_at_read gt 0.85)
    meas tran code{$frame} find code at=$&read_time
    meas tran residue{$frame}_mv find residue at=$&read_time
    let frames_read = frames_read + 1
  end
end
if frames_read eq 8
  meas tran residue_mv find residue at=40.45u
end
.endc
