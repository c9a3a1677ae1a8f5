revtap PGA DC transfer at every gain: gain at the pins, output common mode and open-loop gain over the swing

.include ../cells/revtap_pga.spice
.include ../cells/revtap_sampler.spice
.include ../cells/revtap_cdac.spice

* The open-loop gain comes from summing-node steps near a microvolt, so the solution is held
* tighter than the converter's benches hold it, and no device is bypassed.
.option reltol=1e-5 vntol=1e-9 bypass=0

.param vcm=0.85 gain_code=0

* supplies, common-mode reference and static controls
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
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

* load: the sampler's PGA pair in track and one array a side at the sampling pattern
xbuf_sample vddd 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xsampler vinp vinn outp outn topp topn sample pga_en vdda 0 revtap_sampler
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xcdac_p topp vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp mid mid 0 revtap_cdac
xcdac_n topn vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn mid mid 0 revtap_cdac

.control
* ngspice's own search can settle the amplifier with both outputs near ground where a power-up
* does not, so every operating point comes from 30 us of transient from rest.
save vinp vinn outp outn xpga.sump xpga.sumn
let gain_error = 0
let common_mode_error = 0

* The sweep runs just past the converter's full scale at the output (0.94 V differential, 0.47 V a
* side), because convergence slows where the output stage leaves its swing. The gain is the
* secant across full scale. The sweep starts one step further out, because ngspice's find-when
* misses a crossing between the first two points.
foreach code 0 1 2
  set case = "0db"
  if $code eq 1
    set case = "6db"
  end
  if $code eq 2
    set case = "12db"
  end
  alterparam gain_code = $code
  reset
  optran 0 0 0 50n 10u 0
  let nominal = 2^$code
  let resolution = 1.0/nominal/20
  let span = 1.0/nominal + resolution
  dc vdifference -$&span $&span $&resolution

  let input = v(vinp) - v(vinn)
  let output = v(outp) - v(outn)
  let summing = v(xpga.sump) - v(xpga.sumn)
  let common_mode_mv = 1000*((v(outp) + v(outn))/2 - 0.85)

  * secant gain across +-0.94 V at the output
  meas dc input_high find input when output=0.94
  meas dc input_low find input when output=-0.94
  let gain = 1.88/(input_high - input_low)
  let error = 100*(gain/nominal - 1)
  echo "gain_{$case} = $&gain"
  echo "gain_error_{$case}_pct = $&error"
  if abs(error) > const.gain_error
    let const.gain_error = abs(error)
  end

  * open-loop gain from point to point, where the output stays within +-0.94 V
  let inside = abs(output) le 0.94
  let incremental = abs(deriv(output)/deriv(summing))
  let ranged = incremental*inside + 1e12*(1 - inside)
  let open_loop_db = db(vecmin(ranged))
  echo "open_loop_gain_{$case}_db = $&open_loop_db"

  * output common mode over the same range
  let drift = vecmax(abs(common_mode_mv)*inside)
  echo "common_mode_error_{$case}_mv = $&drift"
  if drift > const.common_mode_error
    let const.common_mode_error = drift
  end
end

let worst_gain = const.gain_error
let worst_common = const.common_mode_error
echo "gain_error_pct = $&worst_gain"
echo "common_mode_error_mv = $&worst_common"
.endc

.end
