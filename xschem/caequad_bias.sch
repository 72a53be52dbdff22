v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad bias} -120 -300 0 0 0.5 0.5 {}
T {PMOS mirror, every copy is a 1:1 image of the reference} -120 -220 0 0 0.3 0.3 {}
C {iopin.sym} -120 -120 0 1 {name=p1 lab=vcc}
C {iopin.sym} 1880 560 0 0 {name=p2 lab=gnd}
C {iopin.sym} -120 200 0 1 {name=p3 lab=ibias}
C {opin.sym} 340 90 0 0 {name=p4 lab=ib_in}
C {opin.sym} 600 90 0 0 {name=p5 lab=ib_loi}
C {opin.sym} 860 90 0 0 {name=p6 lab=ib_loq}
C {opin.sym} 1120 90 0 0 {name=p7 lab=ib_pd}
C {opin.sym} 1380 90 0 0 {name=p8 lab=ib_tia}
C {opin.sym} 1880 90 0 0 {name=p9 lab=vcm}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP0 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
N 20 0 20 -30 {lab=vcc}
N 20 -30 20 -120 {lab=vcc}
N -20 0 -20 200 {lab=ibias}
N 20 30 20 200 {lab=ibias}
T {reference diode
W=40u keeps Vgs near 1.2 V
L=2u for matching} 35 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
N 280 0 280 -30 {lab=vcc}
N 280 -30 280 -120 {lab=vcc}
N 240 0 240 200 {lab=ibias}
N 280 30 280 90 {lab=ib_in}
N 280 90 340 90 {lab=ib_in}
T {100 uA to inbuf} 295 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
N 540 0 540 -30 {lab=vcc}
N 540 -30 540 -120 {lab=vcc}
N 500 0 500 200 {lab=ibias}
N 540 30 540 90 {lab=ib_loi}
N 540 90 600 90 {lab=ib_loi}
T {100 uA to LO buffer I} 555 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MP3 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
N 800 0 800 -30 {lab=vcc}
N 800 -30 800 -120 {lab=vcc}
N 760 0 760 200 {lab=ibias}
N 800 30 800 90 {lab=ib_loq}
N 800 90 860 90 {lab=ib_loq}
T {100 uA to LO buffer Q} 815 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP4 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
N 1060 0 1060 -30 {lab=vcc}
N 1060 -30 1060 -120 {lab=vcc}
N 1020 0 1020 200 {lab=ibias}
N 1060 30 1060 90 {lab=ib_pd}
N 1060 90 1120 90 {lab=ib_pd}
T {100 uA to detector} 1075 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP5 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
N 1320 0 1320 -30 {lab=vcc}
N 1320 -30 1320 -120 {lab=vcc}
N 1280 0 1280 200 {lab=ibias}
N 1320 30 1320 90 {lab=ib_tia}
N 1320 90 1380 90 {lab=ib_tia}
T {100 uA to TIA} 1335 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MP6 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=4.5p ps=50u pd=42u}
N 1580 0 1580 -30 {lab=vcc}
N 1580 -30 1580 -120 {lab=vcc}
N 1540 0 1540 200 {lab=ibias}
N -120 -120 20 -120 {lab=vcc}
N 20 -120 280 -120 {lab=vcc}
N 280 -120 540 -120 {lab=vcc}
N 540 -120 800 -120 {lab=vcc}
N 800 -120 1060 -120 {lab=vcc}
N 1060 -120 1320 -120 {lab=vcc}
N 1320 -120 1580 -120 {lab=vcc}
N -120 200 -20 200 {lab=ibias}
N -20 200 20 200 {lab=ibias}
N 20 200 240 200 {lab=ibias}
N 240 200 500 200 {lab=ibias}
N 500 200 760 200 {lab=ibias}
N 760 200 1020 200 {lab=ibias}
N 1020 200 1280 200 {lab=ibias}
N 1280 200 1540 200 {lab=ibias}
C {sg13g2_pr/rppd.sym} 1580 300 0 0 {name=R1 w=1u l=22.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {6 kohm, 0.6 V at 100 uA} 1550 290 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 430 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {diode, Vbe sets the lower half} 1490 425 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 300 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, holds vcm
against PPF kickback} 1775 345 0 0 0.2 0.2 {}
T {100 uA into the vcm leg} 1595 115 0 0 0.2 0.2 {}
N 1580 30 1580 90 {lab=vcm}
N 1580 90 1580 270 {lab=vcm}
N 1580 90 1760 90 {lab=vcm}
N 1760 90 1880 90 {lab=vcm}
N 1760 90 1760 270 {lab=vcm}
N 1580 330 1580 370 {lab=vdiode}
N 1580 370 1580 400 {lab=vdiode}
C {lab_wire.sym} 1580 350 0 0 {name=l1 sig_type=std_logic lab=vdiode}
N 1540 430 1510 430 {lab=vdiode}
N 1510 430 1510 370 {lab=vdiode}
N 1510 370 1580 370 {lab=vdiode}
N 1580 460 1580 560 {lab=gnd}
N 1580 430 1640 430 {lab=gnd}
N 1640 430 1640 560 {lab=gnd}
N 1760 330 1760 560 {lab=gnd}
N 1580 560 1640 560 {lab=gnd}
N 1640 560 1760 560 {lab=gnd}
N 1760 560 1880 560 {lab=gnd}
T {vcm leg} 1800 170 0 0 0.3 0.3 {}
