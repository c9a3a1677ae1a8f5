revtap model: comparator trip point and integration time

.include HEADER
.include NETLIST

.param vcm=0.85
.csparam vdd={vdd}
.csparam vcm={vcm}

* supplies and references through 100 ohm
vvdda vdda 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* The inputs reach the top plates through 1 Mohm, so that kickback lands on the arrays as it
* does in conversion while the trial level is still set exactly by the operating point.
vtopp topp_src 0 {vcm}
vtopn topn_src 0 {vcm}
rtopp topp_src topp 1meg
rtopn topn_src topn 1meg
xcdac_p topp vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp mid mid 0 revtap_cdac
xcdac_n topn vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn mid mid 0 revtap_cdac

* one strobe: clock through 50 ohm falls at 10 ns, comparator enabled, extension code 0
vclk clk_src 0 PWL(0 {vddd} 10n {vddd} 12n 0)
rclk clk_src clk 50
vcmp_en cmp_en 0 {vddd}
vext0 ext0 0 {vddd}
vext1 ext1 0 0
vext2 ext2 0 0
vext3 ext3 0 0
xcore topp topn clk cmp_en cmp ext3 ext2 ext1 ext0 bep ben mid vrefp vrefn vdda 0 revtap_core
cwire_cmp cmp 0 5f

.control
set wr_vecnames
set wr_singlescale
save clk cmp DI_P DI_N

* bisection on the top-plate difference, every trial logged
set low = -0.04
set high = 0.04
foreach level -0.04 0.04
  let top_p = vcm + $level/2
  let top_n = vcm - $level/2
  alter vtopp dc = top_p
  alter vtopn dc = top_n
  tran 20p 30n 0 0.1n
  let decision = v(cmp)[length(v(cmp)) - 1] gt vdd/2
  echo $level $&decision >> trials.txt
end
repeat 15
  let middle = ($low + $high)/2
  set middle = $&middle
  let top_p = vcm + $middle/2
  let top_n = vcm - $middle/2
  alter vtopp dc = top_p
  alter vtopn dc = top_n
  tran 20p 30n 0 0.1n
  let decision = v(cmp)[length(v(cmp)) - 1] gt vdd/2
  echo $middle $&decision >> trials.txt
  if decision
    set high = $middle
  else
    set low = $middle
  end
end
wrdata integration.data v(clk) DI_P DI_N v(cmp)
.endc

.end
