* caequad bench loads

* mixer switching quad, the load on each LO output pair
* Two RF transconductor tails of 1 mA each stand for the mixer's own gm stage.
.subckt caequad_mixer_quad vcc gnd lo_p lo_n
xq1 if_p lo_p e1 gnd npn13G2 Nx=2
xq2 if_n lo_n e1 gnd npn13G2 Nx=2
xq3 if_p lo_n e2 gnd npn13G2 Nx=2
xq4 if_n lo_p e2 gnd npn13G2 Nx=2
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
