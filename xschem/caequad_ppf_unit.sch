v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad PPF trim unit} -160 -300 0 0 0.4 0.4 {}
T {Off, the unit is a MIM in series with the rppd, a lossy RC.} -160 -240 0 0 0.15 0.15 {}
T {On, the switch bridges the rppd and the unit is a nearly pure capacitance.} -160 -220 0 0 0.15 0.15 {}
T {The rppd also returns the drain to ground, so no hold resistor is needed.} -160 -200 0 0 0.15 0.15 {}
N 0 -150 0 -130 {lab=phase}
N 0 -70 0 -30 {lab=bottom}
N 0 -50 120 -50 {lab=bottom}
N 120 -50 120 -30 {lab=bottom}
N 0 30 0 60 {lab=gnd}
N 0 60 120 60 {lab=gnd}
N 120 30 120 60 {lab=gnd}
N 0 0 40 0 {lab=gnd}
N 40 0 40 60 {lab=gnd}
N -80 0 -40 0 {lab=code}
C {iopin.sym} 0 -150 3 0 {name=p1 lab=phase}
C {ipin.sym} -80 0 0 0 {name=p2 lab=code}
C {iopin.sym} 0 60 1 0 {name=p3 lab=gnd}
C {lab_wire.sym} 70 -50 0 0 {name=l1 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=Cunit model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
T {2.1 fF, the smallest square MIM that meets MIM.f, sets the LSB} 20 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=Mswitch l=0.45u w=9.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.05p ad=2.025p ps=19.80u pd=9.90u}
T {its drain cap trims the step size} -40 40 0 1 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=Rseries w=0.500e-6 l=6.000e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3.5 kohm, omega R C about 1.5} 140 -10 0 0 0.15 0.15 {}
