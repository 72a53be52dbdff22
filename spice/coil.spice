* caequad lumped coil

* coil values, shared by the top level and the benches
.param coil_input=250p coil_ppf=200p coil_lo=310p

* series loss sets Q at f0; no inductance extraction exists, so this stays outside the drawn core
.subckt caequad_coil a b l=250p q=10 f0=33g
lcoil a mid {l}
rloss mid b {2*3.14159265*f0*l/q}
.ends caequad_coil
