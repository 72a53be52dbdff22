v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad LO buffer} -200 -600 0 0 0.5 0.5 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=in_p}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=in_n}
C {iopin.sym} -600 -420 0 0 {name=p5 lab=out_p}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=out_n}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=ib}
T {pre-stage pair, in_p side} -600 0 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1A model=npn13G2 spiceprefix=X Nx=1}
T {0.25 mA each keeps the PPF load light} -40 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l_QP1A_C lab=mid_n}
C {lab_pin.sym} -20 0 0 0 {name=l_QP1A_B lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l_QP1A_E lab=t1}
C {lab_pin.sym} 20 0 0 1 {name=l_QP1A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QP1B model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 360 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l_QP1B_C lab=mid_n}
C {lab_pin.sym} 380 0 0 0 {name=l_QP1B_B lab=in_p}
C {lab_pin.sym} 420 30 0 1 {name=l_QP1B_E lab=t1}
C {lab_pin.sym} 420 0 0 1 {name=l_QP1B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QP1C model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 760 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l_QP1C_C lab=mid_n}
C {lab_pin.sym} 780 0 0 0 {name=l_QP1C_B lab=in_p}
C {lab_pin.sym} 820 30 0 1 {name=l_QP1C_E lab=t1}
C {lab_pin.sym} 820 0 0 1 {name=l_QP1C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QP1D model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 1160 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l_QP1D_C lab=mid_n}
C {lab_pin.sym} 1180 0 0 0 {name=l_QP1D_B lab=in_p}
C {lab_pin.sym} 1220 30 0 1 {name=l_QP1D_E lab=t1}
C {lab_pin.sym} 1220 0 0 1 {name=l_QP1D_S lab=gnd}
T {pre-stage pair, in_n side} -600 300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QP2A model=npn13G2 spiceprefix=X Nx=1}
T {0.25 mA each keeps the PPF load light} -40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l_QP2A_C lab=mid_p}
C {lab_pin.sym} -20 300 0 0 {name=l_QP2A_B lab=in_n}
C {lab_pin.sym} 20 330 0 1 {name=l_QP2A_E lab=t1}
C {lab_pin.sym} 20 300 0 1 {name=l_QP2A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QP2B model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 360 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l_QP2B_C lab=mid_p}
C {lab_pin.sym} 380 300 0 0 {name=l_QP2B_B lab=in_n}
C {lab_pin.sym} 420 330 0 1 {name=l_QP2B_E lab=t1}
C {lab_pin.sym} 420 300 0 1 {name=l_QP2B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QP2C model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 760 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l_QP2C_C lab=mid_p}
C {lab_pin.sym} 780 300 0 0 {name=l_QP2C_B lab=in_n}
C {lab_pin.sym} 820 330 0 1 {name=l_QP2C_E lab=t1}
C {lab_pin.sym} 820 300 0 1 {name=l_QP2C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QP2D model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 1160 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l_QP2D_C lab=mid_p}
C {lab_pin.sym} 1180 300 0 0 {name=l_QP2D_B lab=in_n}
C {lab_pin.sym} 1220 330 0 1 {name=l_QP2D_E lab=t1}
C {lab_pin.sym} 1220 300 0 1 {name=l_QP2D_S lab=gnd}
T {pre-stage load and level} -600 600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLP w=4u l=2.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {204 ohm, pre-stage gain} -40 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l_RLP_P lab=vpre}
C {lab_pin.sym} 0 630 0 1 {name=l_RLP_M lab=mid_p}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RLN w=4u l=2.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {204 ohm, pre-stage gain} 360 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 1 {name=l_RLN_P lab=vpre}
C {lab_pin.sym} 400 630 0 1 {name=l_RLN_M lab=mid_n}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RCM w=4u l=4.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.33 kohm common drop sets the output pair base} 760 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 1 {name=l_RCM_P lab=vcc}
C {lab_pin.sym} 800 630 0 1 {name=l_RCM_M lab=vpre}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CPRE model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {0.34 pF, holds the load centre tap} 1160 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 1 {name=l_CPRE_P lab=vpre}
C {lab_pin.sym} 1200 630 0 1 {name=l_CPRE_M lab=vcc}
T {pre-stage tail} -600 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RT1 w=4u l=3.85u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {267 ohm, 2 mA from vcm less a Vbe, no mirror capacitance at 2f} -40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 1 {name=l_RT1_P lab=t1}
C {lab_pin.sym} 0 930 0 1 {name=l_RT1_M lab=gnd}
T {output pair, out_p side} -600 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QO1A model=npn13G2 spiceprefix=X Nx=1}
T {0.375 mA each, smallest area} -40 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l_QO1A_C lab=e_p}
C {lab_pin.sym} -20 1200 0 0 {name=l_QO1A_B lab=mid_n}
C {lab_pin.sym} 20 1230 0 1 {name=l_QO1A_E lab=t2}
C {lab_pin.sym} 20 1200 0 1 {name=l_QO1A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QO1B model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 360 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l_QO1B_C lab=e_p}
C {lab_pin.sym} 380 1200 0 0 {name=l_QO1B_B lab=mid_n}
C {lab_pin.sym} 420 1230 0 1 {name=l_QO1B_E lab=t2}
C {lab_pin.sym} 420 1200 0 1 {name=l_QO1B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QO1C model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 760 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l_QO1C_C lab=e_p}
C {lab_pin.sym} 780 1200 0 0 {name=l_QO1C_B lab=mid_n}
C {lab_pin.sym} 820 1230 0 1 {name=l_QO1C_E lab=t2}
C {lab_pin.sym} 820 1200 0 1 {name=l_QO1C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QO1D model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 1160 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l_QO1D_C lab=e_p}
C {lab_pin.sym} 1180 1200 0 0 {name=l_QO1D_B lab=mid_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l_QO1D_E lab=t2}
C {lab_pin.sym} 1220 1200 0 1 {name=l_QO1D_S lab=gnd}
T {output pair, out_n side} -600 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=QO2A model=npn13G2 spiceprefix=X Nx=1}
T {0.375 mA each, smallest area} -40 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l_QO2A_C lab=e_n}
C {lab_pin.sym} -20 1500 0 0 {name=l_QO2A_B lab=mid_p}
C {lab_pin.sym} 20 1530 0 1 {name=l_QO2A_E lab=t2}
C {lab_pin.sym} 20 1500 0 1 {name=l_QO2A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=QO2B model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 360 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 1 {name=l_QO2B_C lab=e_n}
C {lab_pin.sym} 380 1500 0 0 {name=l_QO2B_B lab=mid_p}
C {lab_pin.sym} 420 1530 0 1 {name=l_QO2B_E lab=t2}
C {lab_pin.sym} 420 1500 0 1 {name=l_QO2B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=QO2C model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 760 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1470 0 1 {name=l_QO2C_C lab=e_n}
C {lab_pin.sym} 780 1500 0 0 {name=l_QO2C_B lab=mid_p}
C {lab_pin.sym} 820 1530 0 1 {name=l_QO2C_E lab=t2}
C {lab_pin.sym} 820 1500 0 1 {name=l_QO2C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=QO2D model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 1160 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l_QO2D_C lab=e_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l_QO2D_B lab=mid_p}
C {lab_pin.sym} 1220 1530 0 1 {name=l_QO2D_E lab=t2}
C {lab_pin.sym} 1220 1500 0 1 {name=l_QO2D_S lab=gnd}
T {cascode, out_p side} -600 1800 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QC1A model=npn13G2 spiceprefix=X Nx=1}
T {0.375 mA each} -40 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 1 {name=l_QC1A_C lab=out_p}
C {lab_pin.sym} -20 1800 0 0 {name=l_QC1A_B lab=vcas}
C {lab_pin.sym} 20 1830 0 1 {name=l_QC1A_E lab=e_p}
C {lab_pin.sym} 20 1800 0 1 {name=l_QC1A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=QC1B model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 360 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1770 0 1 {name=l_QC1B_C lab=out_p}
C {lab_pin.sym} 380 1800 0 0 {name=l_QC1B_B lab=vcas}
C {lab_pin.sym} 420 1830 0 1 {name=l_QC1B_E lab=e_p}
C {lab_pin.sym} 420 1800 0 1 {name=l_QC1B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1800 0 0 {name=QC1C model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 760 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1770 0 1 {name=l_QC1C_C lab=out_p}
C {lab_pin.sym} 780 1800 0 0 {name=l_QC1C_B lab=vcas}
C {lab_pin.sym} 820 1830 0 1 {name=l_QC1C_E lab=e_p}
C {lab_pin.sym} 820 1800 0 1 {name=l_QC1C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=QC1D model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 1160 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l_QC1D_C lab=out_p}
C {lab_pin.sym} 1180 1800 0 0 {name=l_QC1D_B lab=vcas}
C {lab_pin.sym} 1220 1830 0 1 {name=l_QC1D_E lab=e_p}
C {lab_pin.sym} 1220 1800 0 1 {name=l_QC1D_S lab=gnd}
T {cascode, out_n side} -600 2100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 2100 0 0 {name=QC2A model=npn13G2 spiceprefix=X Nx=1}
T {0.375 mA each} -40 2170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 1 {name=l_QC2A_C lab=out_n}
C {lab_pin.sym} -20 2100 0 0 {name=l_QC2A_B lab=vcas}
C {lab_pin.sym} 20 2130 0 1 {name=l_QC2A_E lab=e_n}
C {lab_pin.sym} 20 2100 0 1 {name=l_QC2A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 2100 0 0 {name=QC2B model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 360 2170 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2070 0 1 {name=l_QC2B_C lab=out_n}
C {lab_pin.sym} 380 2100 0 0 {name=l_QC2B_B lab=vcas}
C {lab_pin.sym} 420 2130 0 1 {name=l_QC2B_E lab=e_n}
C {lab_pin.sym} 420 2100 0 1 {name=l_QC2B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 2100 0 0 {name=QC2C model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 760 2170 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2070 0 1 {name=l_QC2C_C lab=out_n}
C {lab_pin.sym} 780 2100 0 0 {name=l_QC2C_B lab=vcas}
C {lab_pin.sym} 820 2130 0 1 {name=l_QC2C_E lab=e_n}
C {lab_pin.sym} 820 2100 0 1 {name=l_QC2C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 2100 0 0 {name=QC2D model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 1160 2170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 1 {name=l_QC2D_C lab=out_n}
C {lab_pin.sym} 1180 2100 0 0 {name=l_QC2D_B lab=vcas}
C {lab_pin.sym} 1220 2130 0 1 {name=l_QC2D_E lab=e_n}
C {lab_pin.sym} 1220 2100 0 1 {name=l_QC2D_S lab=gnd}
T {output de-Q} -600 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RQ w=8u l=10.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {350 ohm across the tanks, loaded Q near 2, wide so I and Q swings match} -40 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 1 {name=l_RQ_P lab=out_p}
C {lab_pin.sym} 0 2430 0 1 {name=l_RQ_M lab=out_n}
C {capa.sym} 400 2400 0 0 {name=Cwire_out_p m=1 value=5f}
T {estimated wire load} 360 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2370 0 1 {name=l_Cwire_out_p_P lab=out_p}
C {lab_pin.sym} 400 2430 0 1 {name=l_Cwire_out_p_M lab=gnd}
C {capa.sym} 800 2400 0 0 {name=Cwire_out_n m=1 value=5f}
T {estimated wire load} 760 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2370 0 1 {name=l_Cwire_out_n_P lab=out_n}
C {lab_pin.sym} 800 2430 0 1 {name=l_Cwire_out_n_M lab=gnd}
T {output tail} -600 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 2700 0 0 {name=RT2 w=4u l=27.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {50 ohm sets the tail impedance at 2f, keeps limiting} -40 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2670 0 1 {name=l_RT2_P lab=t2}
C {lab_pin.sym} 0 2730 0 1 {name=l_RT2_M lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MT2 l=0.5u w=868u ng=124 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=198.45p ad=195.3p ps=936.6u pd=921.8u}
T {ratio 31, 3 mA, wide for low Vdsat, its drain cap sits behind RT2} 360 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=RS2 w=20u l=2.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {40 ohm, 0.12 V degeneration matches the I and Q tails} 760 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2670 0 1 {name=l_RS2_P lab=s2}
C {lab_pin.sym} 800 2730 0 1 {name=l_RS2_M lab=gnd}
C {lab_pin.sym} 420 2670 0 1 {name=l_MT2_D lab=d2}
C {lab_pin.sym} 380 2700 0 0 {name=l_MT2_G lab=ibf}
C {lab_pin.sym} 420 2730 0 1 {name=l_MT2_S lab=s2}
C {lab_pin.sym} 420 2700 0 1 {name=l_MT2_B lab=gnd}
T {reference and cascode bias} -600 3000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MREF l=0.5u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.45p ad=6.3p ps=43.6u pd=29.8u}
T {reference diode, 100 uA, widened with MT2 to halve its mismatch} -40 3070 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2970 0 1 {name=l_MREF_D lab=ib}
C {lab_pin.sym} -20 3000 0 0 {name=l_MREF_G lab=ib}
C {lab_pin.sym} 20 3030 0 1 {name=l_MREF_S lab=sref}
C {lab_pin.sym} 20 3000 0 1 {name=l_MREF_B lab=gnd}
C {sg13g2_pr/rppd.sym} 400 3000 0 0 {name=RCAS w=2u l=3.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.49 kohm, cascode base 50 mV below vcc} 360 3070 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2970 0 1 {name=l_RCAS_P lab=vcc}
C {lab_pin.sym} 400 3030 0 1 {name=l_RCAS_M lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 800 3000 0 0 {name=CCAS model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {0.34 pF, holds the cascode base} 760 3070 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2970 0 1 {name=l_CCAS_P lab=vcas}
C {lab_pin.sym} 800 3030 0 1 {name=l_CCAS_M lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MCAS l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.6p ad=1.8p ps=19u pd=9.5u}
T {about 120 uA cascode bias, no degeneration, narrow for the higher gate drive} 1160 3070 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2970 0 1 {name=l_MCAS_D lab=vcas}
C {lab_pin.sym} 1180 3000 0 0 {name=l_MCAS_G lab=ibf}
C {lab_pin.sym} 1220 3030 0 1 {name=l_MCAS_S lab=gnd}
C {lab_pin.sym} 1220 3000 0 1 {name=l_MCAS_B lab=gnd}
T {reference degeneration} -600 3600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=RSREF w=4u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1.25 kohm, 31 times RS2, wide for matching} -40 3670 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3570 0 1 {name=l_RSREF_P lab=sref}
C {lab_pin.sym} 0 3630 0 1 {name=l_RSREF_M lab=gnd}
T {gate filter} -600 3300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RFILT w=1u l=38u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {10 kohm gate filter, keeps the tails' 2f off the shared bias line} -40 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3270 0 1 {name=l_RFILT_P lab=ib}
C {lab_pin.sym} 0 3330 0 1 {name=l_RFILT_M lab=ibf}
C {sg13g2_pr/cap_cmim.sym} 400 3300 0 0 {name=CFILT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, filter pole near 26 MHz} 360 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3270 0 1 {name=l_CFILT_P lab=ibf}
C {lab_pin.sym} 400 3330 0 1 {name=l_CFILT_M lab=gnd}
