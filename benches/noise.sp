caequad additive noise floor estimate at 33 GHz

.include ../spice/caequad.spice
.include loads.spice

* supplies, bias reference, code 15
vcc vcc 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100u
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}

* LO source, 0 dBm available from 100 ohm differential
vlo_p src_p 0 dc 0 ac 0.5 sin(0 0.4472 33g 0 0 0)
vlo_n src_n 0 dc 0 ac 0.5 180 sin(0 0.4472 33g 0 0 180)
rsource_p src_p lo_p 50
rsource_n src_n lo_n 50

xdut vcc 0 lo_p lo_n ibias code4 code3 code2 code1 code0 i_p i_n q_p q_n pd_p pd_n caequad
xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad
cadc_p pd_p 0 0.5p
cadc_n pd_n 0 0.5p

* .noise linearizes the limiting LO buffers, so upstream noise would get their small-signal gain while the
* carrier gets the compressed gain. Each contribution is therefore referred to the carrier at its own node:
* input buffer and PPF at the LO buffer base, the LO buffer at its output (its own part is the output noise
* less the base noise times the small-signal gain). No credit is taken for the AM half.
.control
* carriers, peak differential; plain variables carry values across plots
tran 0.5p 1n 0 1p
let wave_base_i = v(xdut.ppf_i_p) - v(xdut.ppf_i_n)
let wave_base_q = v(xdut.ppf_q_p) - v(xdut.ppf_q_n)
let wave_out_i = v(i_p) - v(i_n)
let wave_out_q = v(q_p) - v(q_n)
meas tran carrier_base_i pp wave_base_i from=0.6n to=1n
meas tran carrier_base_q pp wave_base_q from=0.6n to=1n
meas tran carrier_out_i pp wave_out_i from=0.6n to=1n
meas tran carrier_out_q pp wave_out_q from=0.6n to=1n
set base_i = $&carrier_base_i
set base_q = $&carrier_base_q
set out_i = $&carrier_out_i
set out_q = $&carrier_out_q

* small-signal gain of each LO buffer
ac lin 1 33g 33g
let gain = mag((v(i_p) - v(i_n)) / (v(xdut.ppf_i_p) - v(xdut.ppf_i_n)))
set gain_i = $&gain
let gain = mag((v(q_p) - v(q_n)) / (v(xdut.ppf_q_p) - v(xdut.ppf_q_n)))
set gain_q = $&gain

* noise at the bases and at the outputs
noise v(xdut.ppf_i_p,xdut.ppf_i_n) vlo_p lin 1 33g 33g
set noise_base_i = $&onoise_spectrum
noise v(xdut.ppf_q_p,xdut.ppf_q_n) vlo_p lin 1 33g 33g
set noise_base_q = $&onoise_spectrum
noise v(i_p,i_n) vlo_p lin 1 33g 33g
set noise_out_i = $&onoise_spectrum
noise v(q_p,q_n) vlo_p lin 1 33g 33g
set noise_out_q = $&onoise_spectrum

* refer each part to its own carrier
let upstream_i = $noise_base_i^2 / (($base_i / 2)^2 / 2)
let upstream_q = $noise_base_q^2 / (($base_q / 2)^2 / 2)
let own_i = ($noise_out_i^2 - $gain_i^2 * $noise_base_i^2) / (($out_i / 2)^2 / 2)
let own_q = ($noise_out_q^2 - $gain_q^2 * $noise_base_q^2) / (($out_q / 2)^2 / 2)
let floor_i_dbc_hz = 10 * log10(upstream_i + own_i)
let floor_q_dbc_hz = 10 * log10(upstream_q + own_q)
let floor_upstream_i_dbc_hz = 10 * log10(upstream_i)
let floor_upstream_q_dbc_hz = 10 * log10(upstream_q)
let floor_lobuf_i_dbc_hz = 10 * log10(own_i)
let floor_lobuf_q_dbc_hz = 10 * log10(own_q)
let small_signal_gain = $gain_i

* worse of the two outputs
let floor_est_dbc_hz = floor_i_dbc_hz
if floor_q_dbc_hz > floor_i_dbc_hz
  let floor_est_dbc_hz = floor_q_dbc_hz
end
print floor_est_dbc_hz floor_i_dbc_hz floor_q_dbc_hz floor_upstream_i_dbc_hz floor_upstream_q_dbc_hz
print floor_lobuf_i_dbc_hz floor_lobuf_q_dbc_hz small_signal_gain

.endc
.end
