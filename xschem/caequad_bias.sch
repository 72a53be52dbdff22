v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad bias} -200 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -240 0 0 {name=p4 lab=ib_in}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ib_loi}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ib_loq}
C {opin.sym} -400 -180 0 0 {name=p7 lab=ib_pd}
C {opin.sym} -400 -160 0 0 {name=p8 lab=ib_tia}
C {opin.sym} -400 -140 0 0 {name=p9 lab=vcm}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP0 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
T {reference diode, W=40u keeps Vgs near 1.2 V, L=2u for matching} -40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
T {100 uA to inbuf} 160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=ib_in}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
T {100 uA to LO buffer I} 360 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=ib_loi}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP3 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
T {100 uA to LO buffer Q} 560 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=ib_loq}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP4 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
T {100 uA to detector} 760 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=ib_pd}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP5 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
T {100 uA to TIA} 960 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=ib_tia}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP6 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
T {100 uA into the vcm leg} 1160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vcc}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R1 w=1u l=22.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {6 kohm, 0.6 V at 100 uA} 1230 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 1200 230 0 0 {name=l30 lab=vdiode}
C {sg13g2_pr/npn13G2.sym} 1200 350 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {diode, Vbe sets the lower half} 1240 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 320 0 1 {name=l31 lab=vdiode}
C {lab_pin.sym} 1180 350 0 0 {name=l32 lab=vdiode}
C {lab_pin.sym} 1220 380 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 1220 350 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, holds vcm against PPF kickback} 1430 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 170 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 1400 230 0 0 {name=l36 lab=gnd}
