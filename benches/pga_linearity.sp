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
save dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.topp xdut.topn nominal
tran 5n 80.5u 0 25n
rusage time

* frame 2k + 1 puts its code out from 10.25 us + k x 10 us
let code = (dout9 gt 0.5)*512 + (dout8 gt 0.5)*256 + (dout7 gt 0.5)*128 + (dout6 gt 0.5)*64 + (dout5 gt 0.5)*32 + (dout4 gt 0.5)*16 + (dout3 gt 0.5)*8 + (dout2 gt 0.5)*4 + (dout1 gt 0.5)*2 + (dout0 gt 0.5)
let residue = (xdut.topp - xdut.topn)*1000
meas tran code0 find code at=10.45u
meas tran code1 find code at=20.45u
meas tran code2 find code at=30.45u
meas tran code3 find code at=40.45u
meas tran code4 find code at=50.45u
meas tran code5 find code at=60.45u
meas tran code6 find code at=70.45u
meas tran code7 find code at=80.45u
meas tran residue0_mv find residue at=10.45u
meas tran residue1_mv find residue at=20.45u
meas tran residue2_mv find residue at=30.45u
meas tran residue3_mv find residue at=40.45u
meas tran residue4_mv find residue at=50.45u
meas tran residue5_mv find residue at=60.45u
meas tran residue6_mv find residue at=70.45u
meas tran residue7_mv find residue at=80.45u
meas tran residue_mv find residue at=80.45u
meas tran nominal_gain find v(nominal) at=1u
.endc

.end
