revtap LSB steps: eight DC inputs one LSB apart across the code 511 to 512 boundary

.include harness.spice

* centres of codes 508 to 515; the linearity bench gives 545 codes a volt at typical
.param lsb={1/545}
.param vin0={-3.5*lsb} vin1={-2.5*lsb} vin2={-1.5*lsb} vin3={-0.5*lsb}
.param vin4={0.5*lsb} vin5={1.5*lsb} vin6={2.5*lsb} vin7={3.5*lsb}

.include eight_frames.spice

.end
