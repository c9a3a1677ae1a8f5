revtap PGA linearity: eight DC inputs through the PGA, each held for two frames and read on the second

.include harness.spice

.param gain_code=2
.param nominal_gain={2^min(gain_code, 2)}

* V_in = ((2k - 7)/8 V + 0.6 mV)/G
.param vin0={(-7/8+0.6m)/nominal_gain} vin1={(-5/8+0.6m)/nominal_gain}
.param vin2={(-3/8+0.6m)/nominal_gain} vin3={(-1/8+0.6m)/nominal_gain}
.param vin4={(1/8+0.6m)/nominal_gain} vin5={(3/8+0.6m)/nominal_gain}
.param vin6={(5/8+0.6m)/nominal_gain} vin7={(7/8+0.6m)/nominal_gain}

* each input changes in cycle 19 of an odd frame and is read on the frame after next
vinp vinp_src 0 PWL(0 {vcm+vin0/2}
+ 10.520u {vcm+vin0/2} 10.540u {vcm+vin1/2}
+ 20.520u {vcm+vin1/2} 20.540u {vcm+vin2/2}
+ 30.520u {vcm+vin2/2} 30.540u {vcm+vin3/2}
+ 40.520u {vcm+vin3/2} 40.540u {vcm+vin4/2}
+ 50.520u {vcm+vin4/2} 50.540u {vcm+vin5/2}
+ 60.520u {vcm+vin5/2} 60.540u {vcm+vin6/2}
+ 70.520u {vcm+vin6/2} 70.540u {vcm+vin7/2})
vinn vinn_src 0 PWL(0 {vcm-vin0/2}
+ 10.520u {vcm-vin0/2} 10.540u {vcm-vin1/2}
+ 20.520u {vcm-vin1/2} 20.540u {vcm-vin2/2}
+ 30.520u {vcm-vin2/2} 30.540u {vcm-vin3/2}
+ 40.520u {vcm-vin3/2} 40.540u {vcm-vin4/2}
+ 50.520u {vcm-vin4/2} 50.540u {vcm-vin5/2}
+ 60.520u {vcm-vin5/2} 60.540u {vcm-vin6/2}
+ 70.520u {vcm-vin6/2} 70.540u {vcm-vin7/2})
vtest test 0 0
vpga_en pga_en 0 {vddd}
vgain1 gain1 0 {vddd*floor(gain_code/2)}
vgain0 gain0 0 {vddd*(gain_code - 2*floor(gain_code/2))}

* the gain that the inputs were scaled by, for the fit
vnominal nominal 0 {nominal_gain}

.control
save dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid xdut.topp xdut.topn nominal
tran 5n 80.5u 0 25n
rusage time

* frame 2k + 1 puts its code out from 10.25 us + k x 10 us
let code = (dout9 gt 0.5)*512 + (dout8 gt 0.5)*256 + (dout7 gt 0.5)*128 + (dout6 gt 0.5)*64 + (dout5 gt 0.5)*32 + (dout4 gt 0.5)*16 + (dout3 gt 0.5)*8 + (dout2 gt 0.5)*4 + (dout1 gt 0.5)*2 + (dout0 gt 0.5)
let residue = (xdut.topp - xdut.topn)*1000

* A frame prints its code and residue only if DVALID is low 50 ns before its cycle 18 and high at
* the read, so a frame that is missing or late leaves a code out and the post script fails.
let frames_read = 0
foreach k 0 1 2 3 4 5 6 7
  let read_time = 10.45u + $k*10u
  let before_time = read_time - 250n
  meas tran valid_before find dvalid at=$&before_time
  meas tran valid_at_read find dvalid at=$&read_time
  if (valid_before lt 0.85) and (valid_at_read gt 0.85)
    meas tran code{$k} find code at=$&read_time
    meas tran residue{$k}_mv find residue at=$&read_time
    let frames_read = frames_read + 1
  end
end
if frames_read eq 8
  meas tran residue_mv find residue at=80.45u
end

meas tran nominal_gain find v(nominal) at=1u
.endc

.end
