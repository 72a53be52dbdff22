* caequad bench loads

* mixer switching quad, the load on each LO output pair
* The LO outputs sit at vcc through their coils, so the quad is AC-coupled and biases its own bases
* 0.7 V below its supply, which keeps every collector at least 0.3 V above its base with swing.
* Two RF transconductor tails of 1 mA each stand for the mixer's own gm stage.
.subckt caequad_mixer_quad vcc gnd lo_p lo_n
xcc_p lo_p b_p cap_cmim w=12e-6 l=12e-6 m=1
xcc_n lo_n b_n cap_cmim w=12e-6 l=12e-6 m=1
xrb_p b_p vb gnd rppd w=0.5e-6 l=6e-6 m=1 b=0
xrb_n b_n vb gnd rppd w=0.5e-6 l=6e-6 m=1 b=0
xrdrop vcc vb gnd rppd w=2e-6 l=5e-6 m=1 b=0
ibias_quad vb gnd 1m
xcb vb gnd cap_cmim w=20e-6 l=20e-6 m=1
xq1 if_p b_p e1 gnd npn13G2 Nx=2
xq2 if_n b_n e1 gnd npn13G2 Nx=2
xq3 if_p b_n e2 gnd npn13G2 Nx=2
xq4 if_n b_p e2 gnd npn13G2 Nx=2
rif_p vcc if_p 200
rif_n vcc if_n 200
itail1 e1 gnd 1m
itail2 e2 gnd 1m
.ends caequad_mixer_quad

* monitor ADC input, 0.5 pF per pin
.subckt caequad_adc_load pd_p pd_n gnd
cadc_p pd_p gnd 0.5p
cadc_n pd_n gnd 0.5p
.ends caequad_adc_load
