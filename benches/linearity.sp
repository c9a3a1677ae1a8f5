revtap linearity: eight DC inputs, one normal frame each

.include harness.spice

* V_in = (2k - 7)/8 V + 0.6 mV
.param vin0={-7/8+0.6m} vin1={-5/8+0.6m} vin2={-3/8+0.6m} vin3={-1/8+0.6m}
.param vin4={1/8+0.6m} vin5={3/8+0.6m} vin6={5/8+0.6m} vin7={7/8+0.6m}

.include eight_frames.spice

.end
