caequad additive noise floor estimate over the band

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

* LO source, 0 dBm available from 100 ohm differential; the control block steps its frequency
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
save v(xdut.ppf_i_p) v(xdut.ppf_i_n) v(xdut.ppf_q_p) v(xdut.ppf_q_n) v(i_p) v(i_n) v(q_p) v(q_n)
set band = ( 28 30 32 33 34 36 38 )

* carriers at each band point, peak-to-peak differential
* The transients run on KLU, which is twice as fast. KLU breaks .noise, so the rest runs on Sparse.
option klu
set base_i = ( )
set base_q = ( )
set out_i = ( )
set out_q = ( )
foreach ghz $band
  alter @vlo_p[sin] = [ 0 0.4472 {$ghz}e9 0 0 0 ]
  alter @vlo_n[sin] = [ 0 0.4472 {$ghz}e9 0 0 180 ]
  tran 0.5p 1n 0 1p
  let wave_base_i = v(xdut.ppf_i_p) - v(xdut.ppf_i_n)
  let wave_base_q = v(xdut.ppf_q_p) - v(xdut.ppf_q_n)
  let wave_out_i = v(i_p) - v(i_n)
  let wave_out_q = v(q_p) - v(q_n)
  meas tran carrier_base_i pp wave_base_i from=0.6n to=1n
  meas tran carrier_base_q pp wave_base_q from=0.6n to=1n
  meas tran carrier_out_i pp wave_out_i from=0.6n to=1n
  meas tran carrier_out_q pp wave_out_q from=0.6n to=1n
  set base_i = ( $base_i $&carrier_base_i )
  set base_q = ( $base_q $&carrier_base_q )
  set out_i = ( $out_i $&carrier_out_i )
  set out_q = ( $out_q $&carrier_out_q )
end

* drop the transients' save list, which leaves .noise with no data, and go back to Sparse
delete all
option sparse

* small-signal gain of each LO buffer, 28 to 38 GHz in 1 GHz steps
ac lin 11 28g 38g
let gain = mag((v(i_p) - v(i_n)) / (v(xdut.ppf_i_p) - v(xdut.ppf_i_n)))
set gain_i = ( $&gain )
let gain = mag((v(q_p) - v(q_n)) / (v(xdut.ppf_q_p) - v(xdut.ppf_q_n)))
set gain_q = ( $&gain )

* noise at the bases and at the outputs, read from each spectrum plot
noise v(xdut.ppf_i_p,xdut.ppf_i_n) vlo_p lin 11 28g 38g
setplot previous
set noise_base_i = ( $&onoise_spectrum )
noise v(xdut.ppf_q_p,xdut.ppf_q_n) vlo_p lin 11 28g 38g
setplot previous
set noise_base_q = ( $&onoise_spectrum )
noise v(i_p,i_n) vlo_p lin 11 28g 38g
setplot previous
set noise_out_i = ( $&onoise_spectrum )
noise v(q_p,q_n) vlo_p lin 11 28g 38g
setplot previous
set noise_out_q = ( $&onoise_spectrum )

* gather the band
compose carrier_base_i values $base_i
compose carrier_base_q values $base_q
compose carrier_out_i values $out_i
compose carrier_out_q values $out_q
compose gain_i values $gain_i
compose gain_q values $gain_q
compose noise_base_i values $noise_base_i
compose noise_base_q values $noise_base_q
compose noise_out_i values $noise_out_i
compose noise_out_q values $noise_out_q

* refer each part to its own carrier at every band point and keep the worst of each output
let floor_i_dbc_hz = -1000
let floor_q_dbc_hz = -1000
let point = 0
foreach ghz $band
  let step = $ghz - 28
  let upstream_i = noise_base_i[$&step]^2 / ((carrier_base_i[$&point] / 2)^2 / 2)
  let upstream_q = noise_base_q[$&step]^2 / ((carrier_base_q[$&point] / 2)^2 / 2)
  let own_i = (noise_out_i[$&step]^2 - gain_i[$&step]^2 * noise_base_i[$&step]^2) / ((carrier_out_i[$&point] / 2)^2 / 2)
  let own_q = (noise_out_q[$&step]^2 - gain_q[$&step]^2 * noise_base_q[$&step]^2) / ((carrier_out_q[$&point] / 2)^2 / 2)
  let floor_i = 10 * log10(upstream_i + own_i)
  let floor_q = 10 * log10(upstream_q + own_q)
  echo "floor_i_{$ghz}ghz_dbc_hz = $&floor_i"
  echo "floor_q_{$ghz}ghz_dbc_hz = $&floor_q"
  if floor_i > floor_i_dbc_hz
    let floor_i_dbc_hz = floor_i
    let floor_i_ghz = $ghz
    let floor_upstream_i_dbc_hz = 10 * log10(upstream_i)
    let floor_lobuf_i_dbc_hz = 10 * log10(own_i)
    let small_signal_gain_i = gain_i[$&step]
  end
  if floor_q > floor_q_dbc_hz
    let floor_q_dbc_hz = floor_q
    let floor_q_ghz = $ghz
    let floor_upstream_q_dbc_hz = 10 * log10(upstream_q)
    let floor_lobuf_q_dbc_hz = 10 * log10(own_q)
    let small_signal_gain_q = gain_q[$&step]
  end
  let point = point + 1
end

* worse of the two outputs
let floor_est_dbc_hz = floor_i_dbc_hz
let floor_est_ghz = floor_i_ghz
if floor_q_dbc_hz > floor_i_dbc_hz
  let floor_est_dbc_hz = floor_q_dbc_hz
  let floor_est_ghz = floor_q_ghz
end
print floor_est_dbc_hz floor_est_ghz floor_i_dbc_hz floor_i_ghz floor_q_dbc_hz floor_q_ghz
print floor_upstream_i_dbc_hz floor_lobuf_i_dbc_hz small_signal_gain_i
print floor_upstream_q_dbc_hz floor_lobuf_q_dbc_hz small_signal_gain_q

.endc
.end
