caequad trim steps at 33 GHz

.include ../spice/caequad.spice
.include loads.spice

.param code=16

* supplies and bias reference
vcc vcc 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100u

* trim code pins, code4 is the MSB
vcode4 code4 0 {vdd*floor(code/16)}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}

* LO source, 0 dBm available from 100 ohm differential
vlo_p src_p 0 dc 0 ac 0.5
vlo_n src_n 0 dc 0 ac 0.5 180
rsource_p src_p lo_p 50
rsource_n src_n lo_n 50

xdut vcc 0 lo_p lo_n ibias code4 code3 code2 code1 code0 i_p i_n q_p q_n pd_p pd_n caequad

* mixer quads and monitor ADC
xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad
cadc_p pd_p 0 0.5p
cadc_n pd_n 0 0.5p

.control
save v(xdut.ppf_i_p) v(xdut.ppf_i_n) v(xdut.ppf_q_p) v(xdut.ppf_q_n) v(xdut.ppf_in_p) v(xdut.ppf_in_n) v(xdut.vcm)
let phases = vector(32)
let amplitudes = vector(32)
set results = $curplot

* step the code, the phase reads 90 degrees when balanced
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  ac lin 1 33g 33g
  let vi = v(xdut.ppf_i_p) - v(xdut.ppf_i_n)
  let vq = v(xdut.ppf_q_p) - v(xdut.ppf_q_n)
  let phase = 180 / pi * ph(vi / vq)
  let amplitude = db(vq / vi)
  set phase = $&phase
  set amplitude = $&amplitude
  if $c = 16
    let loss = db((v(xdut.ppf_in_p) - v(xdut.ppf_in_n)) / vi)
    set loss = $&loss
  end
  setplot $results
  let phases[$c] = $phase
  let amplitudes[$c] = $amplitude
end

* check the bias point once, at the balanced code
alterparam code = 16
reset
op
let vcm_v = v(xdut.vcm)
let base_offset_v = v(xdut.ppf_i_p) - v(xdut.vcm)
set vcm = $&vcm_v
set offset = $&base_offset_v
setplot $results

* steps, range and monotonicity
let steps = phases[1,31] - phases[0,30]
let step_max_deg = vecmax(abs(steps))
let step_min_deg = vecmin(abs(steps))
let monotonic = (vecmin(steps) gt 0) or (vecmax(steps) lt 0)
let range_low_deg = phases[1] - phases[16]
let range_high_deg = phases[30] - phases[16]
let balance16_deg = phases[16] - 90
let q_amp_db_per_deg = (amplitudes[30] - amplitudes[1]) / (phases[30] - phases[1])
let ppf_loss_db = $loss
let vcm_v = $vcm
let base_offset_v = $offset
print step_max_deg step_min_deg monotonic range_low_deg range_high_deg balance16_deg
print q_amp_db_per_deg ppf_loss_db vcm_v base_offset_v

.endc
.end
