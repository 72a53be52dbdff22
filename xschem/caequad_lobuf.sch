v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad LO buffer} -1400 -760 0 0 0.5 0.5 {}
C {iopin.sym} -1400 -480 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1400 960 0 1 {name=p2 lab=gnd}
C {ipin.sym} -1400 80 0 0 {name=p3 lab=in_p}
C {ipin.sym} -1400 260 0 0 {name=p4 lab=in_n}
C {iopin.sym} 2650 -420 0 0 {name=p5 lab=out_p}
C {iopin.sym} 2650 -300 0 0 {name=p6 lab=out_n}
C {ipin.sym} -1400 660 0 0 {name=p7 lab=ib}
C {sg13g2_pr/npn13G2.sym} -640 0 0 0 {name=QP1A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -470 0 0 0 {name=QP1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=QP1C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -130 0 0 0 {name=QP1D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 640 0 0 1 {name=QP2A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 470 0 0 1 {name=QP2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=QP2C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 130 0 0 1 {name=QP2D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rsil.sym} 110 -250 0 0 {name=RLP w=0.5u l=13.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} -110 -250 0 1 {name=RLN w=0.5u l=13.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RCM w=4u l=4.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CPRE model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RT1 w=4u l=3.85u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 920 0 0 0 {name=QO1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1090 0 0 0 {name=QO1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=QO1C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1430 0 0 0 {name=QO1D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 1 {name=QO2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2030 0 0 1 {name=QO2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1860 0 0 1 {name=QO2C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1690 0 0 1 {name=QO2D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 920 -200 0 0 {name=QC1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1090 -200 0 0 {name=QC1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1260 -200 0 0 {name=QC1C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1430 -200 0 0 {name=QC1D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2200 -200 0 1 {name=QC2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2030 -200 0 1 {name=QC2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1860 -200 0 1 {name=QC2C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1690 -200 0 1 {name=QC2D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2350 -390 0 0 {name=RQ w=8u l=10.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {capa.sym} 2500 -390 0 0 {name=Cwire_out_p m=1 value=5f}
C {capa.sym} 2500 -270 0 0 {name=Cwire_out_n m=1 value=5f}
C {sg13g2_pr/rsil.sym} 1560 120 0 0 {name=RT2 w=4u l=27.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 210 0 0 {name=MT2 l=0.5u w=868u ng=124 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=198.45p ad=195.3p ps=936.6u pd=921.8u}
C {sg13g2_pr/rppd.sym} 1560 300 0 0 {name=RS2 w=20u l=2.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1280 720 0 0 {name=MREF l=0.5u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.45p ad=6.3p ps=43.6u pd=29.8u}
C {sg13g2_pr/rppd.sym} -660 690 0 0 {name=RCAS w=2u l=3.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -520 780 0 0 {name=CCAS model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 820 0 0 {name=MCAS l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.6p ad=1.8p ps=19u pd=9.5u}
C {sg13g2_pr/rppd.sym} -1260 810 0 0 {name=RSREF w=4u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1080 720 0 0 {name=RFILT w=1u l=38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -880 880 0 0 {name=CFILT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {pre-stage} -640 -560 0 0 0.3 0.3 {}
N -620 0 -570 0 {lab=gnd}
C {lab_pin.sym} -570 0 0 1 {name=l1 lab=gnd}
N -660 0 -680 0 {lab=in_p}
N -680 0 -680 80 {lab=in_p}
N -620 -30 -620 -100 {lab=mid_n}
N -620 30 -620 50 {lab=t1}
N -450 0 -400 0 {lab=gnd}
C {lab_pin.sym} -400 0 0 1 {name=l2 lab=gnd}
N -490 0 -510 0 {lab=in_p}
N -510 0 -510 80 {lab=in_p}
N -450 -30 -450 -100 {lab=mid_n}
N -450 30 -450 50 {lab=t1}
N -280 0 -230 0 {lab=gnd}
C {lab_pin.sym} -230 0 0 1 {name=l3 lab=gnd}
N -320 0 -340 0 {lab=in_p}
N -340 0 -340 80 {lab=in_p}
N -280 -30 -280 -100 {lab=mid_n}
N -280 30 -280 50 {lab=t1}
N -110 0 -60 0 {lab=gnd}
C {lab_pin.sym} -60 0 0 1 {name=l4 lab=gnd}
N -150 0 -170 0 {lab=in_p}
N -170 0 -170 80 {lab=in_p}
N -110 -30 -110 -100 {lab=mid_n}
N -110 30 -110 50 {lab=t1}
N -680 80 -510 80 {lab=in_p}
N -510 80 -340 80 {lab=in_p}
N -340 80 -170 80 {lab=in_p}
N -620 -100 -450 -100 {lab=mid_n}
N -450 -100 -280 -100 {lab=mid_n}
N -280 -100 -110 -100 {lab=mid_n}
N 620 0 570 0 {lab=gnd}
C {lab_pin.sym} 570 0 0 0 {name=l5 lab=gnd}
N 660 0 680 0 {lab=in_n}
N 680 0 680 80 {lab=in_n}
N 620 -30 620 -100 {lab=mid_p}
N 620 30 620 50 {lab=t1}
N 450 0 400 0 {lab=gnd}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=gnd}
N 490 0 510 0 {lab=in_n}
N 510 0 510 80 {lab=in_n}
N 450 -30 450 -100 {lab=mid_p}
N 450 30 450 50 {lab=t1}
N 280 0 230 0 {lab=gnd}
C {lab_pin.sym} 230 0 0 0 {name=l7 lab=gnd}
N 320 0 340 0 {lab=in_n}
N 340 0 340 80 {lab=in_n}
N 280 -30 280 -100 {lab=mid_p}
N 280 30 280 50 {lab=t1}
N 110 0 60 0 {lab=gnd}
C {lab_pin.sym} 60 0 0 0 {name=l8 lab=gnd}
N 150 0 170 0 {lab=in_n}
N 170 0 170 80 {lab=in_n}
N 110 -30 110 -100 {lab=mid_p}
N 110 30 110 50 {lab=t1}
N 680 80 510 80 {lab=in_n}
N 510 80 340 80 {lab=in_n}
N 340 80 170 80 {lab=in_n}
N 620 -100 450 -100 {lab=mid_p}
N 450 -100 280 -100 {lab=mid_p}
N 280 -100 110 -100 {lab=mid_p}
N -620 50 -450 50 {lab=t1}
N -450 50 -280 50 {lab=t1}
N -280 50 -110 50 {lab=t1}
N -110 50 0 50 {lab=t1}
N 0 50 110 50 {lab=t1}
N 110 50 280 50 {lab=t1}
N 280 50 450 50 {lab=t1}
N 450 50 620 50 {lab=t1}
N 0 50 0 90 {lab=t1}
C {lab_wire.sym} -60 50 0 0 {name=l9 sig_type=std_logic lab=t1}
N 0 150 0 170 {lab=gnd}
C {lab_pin.sym} 0 170 0 1 {name=l10 lab=gnd}
T {267 ohm, 2 mA from vcm less a Vbe
no mirror capacitance at 2f} 15 185 0 0 0.2 0.2 {}
T {five emitters a side for low rb noise
four units, one mismatch draw each} -700 120 0 0 0.2 0.2 {}
T {five emitters a side for low rb noise
four units, one mismatch draw each} 480 120 0 0 0.2 0.2 {}
N -110 -220 -110 -160 {lab=mid_n}
N -110 -160 -110 -100 {lab=mid_n}
N 110 -220 110 -100 {lab=mid_p}
N -110 -280 -110 -330 {lab=vpre}
N -110 -330 0 -330 {lab=vpre}
N 0 -330 110 -330 {lab=vpre}
N 110 -330 300 -330 {lab=vpre}
N 110 -280 110 -330 {lab=vpre}
N 0 -370 0 -330 {lab=vpre}
N 300 -270 300 -250 {lab=vcc}
C {lab_pin.sym} 300 -250 0 1 {name=l11 lab=vcc}
C {lab_wire.sym} 50 -330 0 0 {name=l12 sig_type=std_logic lab=vpre}
N -1400 -480 0 -480 {lab=vcc}
N 0 -430 0 -480 {lab=vcc}
T {205 ohm rsil, its tempco holds
the pre-stage gain over temperature} -125 -205 0 1 0.2 0.2 {}
T {205 ohm rsil, its tempco holds
the pre-stage gain over temperature} 125 -205 0 0 0.2 0.2 {}
T {0.33 kohm common drop
sets the output pair base} -30 -420 0 1 0.2 0.2 {}
T {0.34 pF, holds the
load centre tap} 400 -300 0 0 0.2 0.2 {}
N -1400 80 -680 80 {lab=in_p}
N -1400 260 720 260 {lab=in_n}
N 720 260 720 80 {lab=in_n}
N 720 80 680 80 {lab=in_n}
N -110 -160 840 -160 {lab=mid_n}
N 840 -160 840 80 {lab=mid_n}
N 840 80 880 80 {lab=mid_n}
N 620 -100 780 -100 {lab=mid_p}
N 780 -100 780 420 {lab=mid_p}
N 780 420 2280 420 {lab=mid_p}
N 2280 420 2280 80 {lab=mid_p}
N 2280 80 2240 80 {lab=mid_p}
C {lab_wire.sym} 840 -20 0 0 {name=l13 sig_type=std_logic lab=mid_n}
C {lab_wire.sym} 780 200 0 0 {name=l14 sig_type=std_logic lab=mid_p}
T {output stage} 920 -560 0 0 0.3 0.3 {}
N 940 0 990 0 {lab=gnd}
C {lab_pin.sym} 990 0 0 1 {name=l15 lab=gnd}
N 900 0 880 0 {lab=mid_n}
N 880 0 880 80 {lab=mid_n}
N 940 -30 940 -100 {lab=e_p}
N 940 30 940 50 {lab=t2}
N 1110 0 1160 0 {lab=gnd}
C {lab_pin.sym} 1160 0 0 1 {name=l16 lab=gnd}
N 1070 0 1050 0 {lab=mid_n}
N 1050 0 1050 80 {lab=mid_n}
N 1110 -30 1110 -100 {lab=e_p}
N 1110 30 1110 50 {lab=t2}
N 1280 0 1330 0 {lab=gnd}
C {lab_pin.sym} 1330 0 0 1 {name=l17 lab=gnd}
N 1240 0 1220 0 {lab=mid_n}
N 1220 0 1220 80 {lab=mid_n}
N 1280 -30 1280 -100 {lab=e_p}
N 1280 30 1280 50 {lab=t2}
N 1450 0 1500 0 {lab=gnd}
C {lab_pin.sym} 1500 0 0 1 {name=l18 lab=gnd}
N 1410 0 1390 0 {lab=mid_n}
N 1390 0 1390 80 {lab=mid_n}
N 1450 -30 1450 -100 {lab=e_p}
N 1450 30 1450 50 {lab=t2}
N 880 80 1050 80 {lab=mid_n}
N 1050 80 1220 80 {lab=mid_n}
N 1220 80 1390 80 {lab=mid_n}
N 940 -100 1110 -100 {lab=e_p}
N 1110 -100 1280 -100 {lab=e_p}
N 1280 -100 1450 -100 {lab=e_p}
N 2180 0 2130 0 {lab=gnd}
C {lab_pin.sym} 2130 0 0 0 {name=l19 lab=gnd}
N 2220 0 2240 0 {lab=mid_p}
N 2240 0 2240 80 {lab=mid_p}
N 2180 -30 2180 -100 {lab=e_n}
N 2180 30 2180 50 {lab=t2}
N 2010 0 1960 0 {lab=gnd}
C {lab_pin.sym} 1960 0 0 0 {name=l20 lab=gnd}
N 2050 0 2070 0 {lab=mid_p}
N 2070 0 2070 80 {lab=mid_p}
N 2010 -30 2010 -100 {lab=e_n}
N 2010 30 2010 50 {lab=t2}
N 1840 0 1790 0 {lab=gnd}
C {lab_pin.sym} 1790 0 0 0 {name=l21 lab=gnd}
N 1880 0 1900 0 {lab=mid_p}
N 1900 0 1900 80 {lab=mid_p}
N 1840 -30 1840 -100 {lab=e_n}
N 1840 30 1840 50 {lab=t2}
N 1670 0 1620 0 {lab=gnd}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=gnd}
N 1710 0 1730 0 {lab=mid_p}
N 1730 0 1730 80 {lab=mid_p}
N 1670 -30 1670 -100 {lab=e_n}
N 1670 30 1670 50 {lab=t2}
N 2240 80 2070 80 {lab=mid_p}
N 2070 80 1900 80 {lab=mid_p}
N 1900 80 1730 80 {lab=mid_p}
N 2180 -100 2010 -100 {lab=e_n}
N 2010 -100 1840 -100 {lab=e_n}
N 1840 -100 1670 -100 {lab=e_n}
N 940 50 1110 50 {lab=t2}
N 1110 50 1280 50 {lab=t2}
N 1280 50 1450 50 {lab=t2}
N 1450 50 1560 50 {lab=t2}
N 1560 50 1670 50 {lab=t2}
N 1670 50 1840 50 {lab=t2}
N 1840 50 2010 50 {lab=t2}
N 2010 50 2180 50 {lab=t2}
C {lab_wire.sym} 1500 50 0 0 {name=l23 sig_type=std_logic lab=t2}
C {lab_wire.sym} 1360 -100 0 0 {name=l24 sig_type=std_logic lab=e_p}
C {lab_wire.sym} 1760 -100 0 1 {name=l25 sig_type=std_logic lab=e_n}
T {0.375 mA each, smallest area
four units, one mismatch draw each} 860 120 0 0 0.2 0.2 {}
T {0.375 mA each, smallest area
four units, one mismatch draw each} 2030 120 0 0 0.2 0.2 {}
N 940 -200 990 -200 {lab=gnd}
C {lab_pin.sym} 990 -200 0 1 {name=l26 lab=gnd}
N 900 -200 880 -200 {lab=vcas}
N 880 -200 880 -260 {lab=vcas}
N 940 -230 940 -300 {lab=out_p}
N 940 -170 940 -100 {lab=e_p}
N 1110 -200 1160 -200 {lab=gnd}
C {lab_pin.sym} 1160 -200 0 1 {name=l27 lab=gnd}
N 1070 -200 1050 -200 {lab=vcas}
N 1050 -200 1050 -260 {lab=vcas}
N 1110 -230 1110 -300 {lab=out_p}
N 1110 -170 1110 -100 {lab=e_p}
N 1280 -200 1330 -200 {lab=gnd}
C {lab_pin.sym} 1330 -200 0 1 {name=l28 lab=gnd}
N 1240 -200 1220 -200 {lab=vcas}
N 1220 -200 1220 -260 {lab=vcas}
N 1280 -230 1280 -300 {lab=out_p}
N 1280 -170 1280 -100 {lab=e_p}
N 1450 -200 1500 -200 {lab=gnd}
C {lab_pin.sym} 1500 -200 0 1 {name=l29 lab=gnd}
N 1410 -200 1390 -200 {lab=vcas}
N 1390 -200 1390 -260 {lab=vcas}
N 1450 -230 1450 -300 {lab=out_p}
N 1450 -170 1450 -100 {lab=e_p}
N 880 -260 1050 -260 {lab=vcas}
N 1050 -260 1220 -260 {lab=vcas}
N 1220 -260 1390 -260 {lab=vcas}
N 940 -300 1110 -300 {lab=out_p}
N 1110 -300 1280 -300 {lab=out_p}
N 1280 -300 1450 -300 {lab=out_p}
N 940 -100 1110 -100 {lab=e_p}
N 1110 -100 1280 -100 {lab=e_p}
N 1280 -100 1450 -100 {lab=e_p}
N 2180 -200 2130 -200 {lab=gnd}
C {lab_pin.sym} 2130 -200 0 0 {name=l30 lab=gnd}
N 2220 -200 2240 -200 {lab=vcas}
N 2240 -200 2240 -260 {lab=vcas}
N 2180 -230 2180 -300 {lab=out_n}
N 2180 -170 2180 -100 {lab=e_n}
N 2010 -200 1960 -200 {lab=gnd}
C {lab_pin.sym} 1960 -200 0 0 {name=l31 lab=gnd}
N 2050 -200 2070 -200 {lab=vcas}
N 2070 -200 2070 -260 {lab=vcas}
N 2010 -230 2010 -300 {lab=out_n}
N 2010 -170 2010 -100 {lab=e_n}
N 1840 -200 1790 -200 {lab=gnd}
C {lab_pin.sym} 1790 -200 0 0 {name=l32 lab=gnd}
N 1880 -200 1900 -200 {lab=vcas}
N 1900 -200 1900 -260 {lab=vcas}
N 1840 -230 1840 -300 {lab=out_n}
N 1840 -170 1840 -100 {lab=e_n}
N 1670 -200 1620 -200 {lab=gnd}
C {lab_pin.sym} 1620 -200 0 0 {name=l33 lab=gnd}
N 1710 -200 1730 -200 {lab=vcas}
N 1730 -200 1730 -260 {lab=vcas}
N 1670 -230 1670 -300 {lab=out_n}
N 1670 -170 1670 -100 {lab=e_n}
N 2240 -260 2070 -260 {lab=vcas}
N 2070 -260 1900 -260 {lab=vcas}
N 1900 -260 1730 -260 {lab=vcas}
N 2180 -300 2010 -300 {lab=out_n}
N 2010 -300 1840 -300 {lab=out_n}
N 1840 -300 1670 -300 {lab=out_n}
N 2180 -100 2010 -100 {lab=e_n}
N 2010 -100 1840 -100 {lab=e_n}
N 1840 -100 1670 -100 {lab=e_n}
N 880 -260 860 -260 {lab=vcas}
C {lab_pin.sym} 860 -260 0 0 {name=l34 lab=vcas}
N 2240 -260 2260 -260 {lab=vcas}
C {lab_pin.sym} 2260 -260 0 1 {name=l35 lab=vcas}
T {0.375 mA each
four units, one mismatch draw each} 840 -300 0 1 0.2 0.2 {}
T {0.375 mA each
four units, one mismatch draw each} 2280 -170 0 0 0.2 0.2 {}
N 1560 50 1560 90 {lab=t2}
N 1560 150 1560 180 {lab=d2}
C {lab_wire.sym} 1560 165 0 0 {name=l36 sig_type=std_logic lab=d2}
N 1560 240 1560 270 {lab=s2}
C {lab_wire.sym} 1560 255 0 0 {name=l37 sig_type=std_logic lab=s2}
N 1560 210 1566 210 {lab=gnd}
N 1566 210 1566 255 {lab=gnd}
N 1566 255 1600 255 {lab=gnd}
C {lab_pin.sym} 1600 255 0 1 {name=l38 lab=gnd}
N 1520 210 1480 210 {lab=ibf}
C {lab_pin.sym} 1480 210 0 0 {name=l39 lab=ibf}
N 1560 330 1560 350 {lab=gnd}
C {lab_pin.sym} 1560 350 0 1 {name=l40 lab=gnd}
T {50 ohm sets the tail impedance
at 2f, keeps limiting} 1530 100 0 1 0.2 0.2 {}
T {ratio 31, 3 mA, wide for low Vdsat
its drain cap sits behind RT2} 1660 190 0 0 0.2 0.2 {}
T {40 ohm, 0.12 V degeneration
matches the I and Q tails} 1530 290 0 1 0.2 0.2 {}
N 1450 -300 1450 -420 {lab=out_p}
N 1450 -420 2350 -420 {lab=out_p}
N 2350 -420 2500 -420 {lab=out_p}
N 2500 -420 2650 -420 {lab=out_p}
N 2180 -300 2350 -300 {lab=out_n}
N 2350 -300 2500 -300 {lab=out_n}
N 2500 -300 2650 -300 {lab=out_n}
N 2350 -360 2350 -300 {lab=out_n}
C {lab_pin.sym} 2500 -360 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 2500 -240 0 1 {name=l42 lab=gnd}
T {output de-Q} 2250 -560 0 0 0.3 0.3 {}
T {350 ohm across the tanks
loaded Q near 2, wide
so I and Q swings match} 2320 -415 0 1 0.2 0.2 {}
T {estimated wire load} 2515 -210 0 0 0.2 0.2 {}
T {reference and cascode bias} -1400 540 0 0 0.3 0.3 {}
N -1400 660 -1320 660 {lab=ib}
N -1320 660 -1260 660 {lab=ib}
N -1260 660 -1080 660 {lab=ib}
N -1080 660 -1080 690 {lab=ib}
N -1260 690 -1260 660 {lab=ib}
N -1300 720 -1320 720 {lab=ib}
N -1320 720 -1320 660 {lab=ib}
N -1260 750 -1260 780 {lab=sref}
C {lab_wire.sym} -1260 765 0 0 {name=l43 sig_type=std_logic lab=sref}
N -1260 720 -1254 720 {lab=gnd}
N -1254 720 -1254 765 {lab=gnd}
N -1254 765 -1220 765 {lab=gnd}
C {lab_pin.sym} -1220 765 0 1 {name=l44 lab=gnd}
N -1260 840 -1260 960 {lab=gnd}
N -1080 750 -1080 820 {lab=ibf}
N -1080 820 -880 820 {lab=ibf}
N -880 820 -700 820 {lab=ibf}
C {lab_wire.sym} -1020 820 0 0 {name=l45 sig_type=std_logic lab=ibf}
N -880 820 -880 850 {lab=ibf}
N -880 910 -880 960 {lab=gnd}
N -660 820 -660 850 {lab=gnd}
N -660 850 -660 960 {lab=gnd}
N -1400 960 -1260 960 {lab=gnd}
N -1260 960 -880 960 {lab=gnd}
N -880 960 -660 960 {lab=gnd}
N -720 620 -660 620 {lab=vcc}
C {lab_pin.sym} -720 620 0 0 {name=l46 lab=vcc}
N -660 660 -660 620 {lab=vcc}
N -520 810 -520 830 {lab=vcc}
C {lab_pin.sym} -520 830 0 1 {name=l47 lab=vcc}
N -660 720 -660 750 {lab=vcas}
N -660 750 -660 790 {lab=vcas}
N -660 750 -520 750 {lab=vcas}
N -520 750 -420 750 {lab=vcas}
C {lab_pin.sym} -420 750 0 1 {name=l48 lab=vcas}
T {reference diode, 100 uA
widened with MT2
to halve its mismatch} -1340 740 0 1 0.2 0.2 {}
T {1.25 kohm, 31 times RS2
wide for matching} -1245 860 0 0 0.2 0.2 {}
T {10 kohm gate filter, keeps the
tails' 2f off the shared bias line} -1090 590 0 1 0.2 0.2 {}
T {0.6 pF, filter pole
near 26 MHz} -865 920 0 0 0.2 0.2 {}
T {0.49 kohm, cascode base
50 mV below vcc} -690 680 0 1 0.2 0.2 {}
T {0.34 pF, holds
the cascode base} -415 770 0 0 0.2 0.2 {}
T {about 120 uA cascode bias
no degeneration, narrow
for the higher gate drive} -645 870 0 0 0.2 0.2 {}
