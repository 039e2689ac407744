v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MI1 l=1u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 270 20 260 {lab=f1}
C {lab_pin.sym} 20 260 3 0 {name=p1 sig_type=std_logic lab=f1}
N -20 300 -40 300 {lab=in}
C {lab_pin.sym} -40 300 0 0 {name=p2 sig_type=std_logic lab=in}
N 20 330 20 340 {lab=tail}
C {lab_pin.sym} 20 340 1 0 {name=p3 sig_type=std_logic lab=tail}
N 20 300 40 300 {lab=vss}
C {lab_pin.sym} 40 300 2 0 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MI2 l=1u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 270 220 260 {lab=f2}
C {lab_pin.sym} 220 260 3 0 {name=p5 sig_type=std_logic lab=f2}
N 180 300 160 300 {lab=vref}
C {lab_pin.sym} 160 300 0 0 {name=p6 sig_type=std_logic lab=vref}
N 220 330 220 340 {lab=tail}
C {lab_pin.sym} 220 340 1 0 {name=p7 sig_type=std_logic lab=tail}
N 220 300 240 300 {lab=vss}
C {lab_pin.sym} 240 300 2 0 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=MT l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 420 120 410 {lab=tail}
C {lab_pin.sym} 120 410 3 0 {name=p9 sig_type=std_logic lab=tail}
N 80 450 60 450 {lab=vbn}
C {lab_pin.sym} 60 450 0 0 {name=p10 sig_type=std_logic lab=vbn}
N 120 480 120 490 {lab=vss}
C {lab_pin.sym} 120 490 1 0 {name=p11 sig_type=std_logic lab=vss}
N 120 450 140 450 {lab=vss}
C {lab_pin.sym} 140 450 2 0 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPS1 l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -30 420 -40 {lab=vdd}
C {lab_pin.sym} 420 -40 3 0 {name=p13 sig_type=std_logic lab=vdd}
N 380 0 360 0 {lab=vbp}
C {lab_pin.sym} 360 0 0 0 {name=p14 sig_type=std_logic lab=vbp}
N 420 30 420 40 {lab=f1}
C {lab_pin.sym} 420 40 1 0 {name=p15 sig_type=std_logic lab=f1}
N 420 0 440 0 {lab=vdd}
C {lab_pin.sym} 440 0 2 0 {name=p16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPS2 l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -30 620 -40 {lab=vdd}
C {lab_pin.sym} 620 -40 3 0 {name=p17 sig_type=std_logic lab=vdd}
N 580 0 560 0 {lab=vbp}
C {lab_pin.sym} 560 0 0 0 {name=p18 sig_type=std_logic lab=vbp}
N 620 30 620 40 {lab=f2}
C {lab_pin.sym} 620 40 1 0 {name=p19 sig_type=std_logic lab=f2}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 2 0 {name=p20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MPC1 l=0.5u w=125u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 120 420 110 {lab=f1}
C {lab_pin.sym} 420 110 3 0 {name=p21 sig_type=std_logic lab=f1}
N 380 150 360 150 {lab=vcp}
C {lab_pin.sym} 360 150 0 0 {name=p22 sig_type=std_logic lab=vcp}
N 420 180 420 190 {lab=hi}
C {lab_pin.sym} 420 190 1 0 {name=p23 sig_type=std_logic lab=hi}
N 420 150 440 150 {lab=vdd}
C {lab_pin.sym} 440 150 2 0 {name=p24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=MPC2 l=0.5u w=125u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 120 620 110 {lab=f2}
C {lab_pin.sym} 620 110 3 0 {name=p25 sig_type=std_logic lab=f2}
N 580 150 560 150 {lab=vcp}
C {lab_pin.sym} 560 150 0 0 {name=p26 sig_type=std_logic lab=vcp}
N 620 180 620 190 {lab=mir}
C {lab_pin.sym} 620 190 1 0 {name=p27 sig_type=std_logic lab=mir}
N 620 150 640 150 {lab=vdd}
C {lab_pin.sym} 640 150 2 0 {name=p28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNC1 l=0.5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 270 420 260 {lab=hi}
C {lab_pin.sym} 420 260 3 0 {name=p29 sig_type=std_logic lab=hi}
N 380 300 360 300 {lab=mir}
C {lab_pin.sym} 360 300 0 0 {name=p30 sig_type=std_logic lab=mir}
N 420 330 420 340 {lab=m1}
C {lab_pin.sym} 420 340 1 0 {name=p31 sig_type=std_logic lab=m1}
N 420 300 440 300 {lab=vss}
C {lab_pin.sym} 440 300 2 0 {name=p32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MNC2 l=0.5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 270 620 260 {lab=mir}
C {lab_pin.sym} 620 260 3 0 {name=p33 sig_type=std_logic lab=mir}
N 580 300 560 300 {lab=mir}
C {lab_pin.sym} 560 300 0 0 {name=p34 sig_type=std_logic lab=mir}
N 620 330 620 340 {lab=m2}
C {lab_pin.sym} 620 340 1 0 {name=p35 sig_type=std_logic lab=m2}
N 620 300 640 300 {lab=vss}
C {lab_pin.sym} 640 300 2 0 {name=p36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 450 0 0 {name=MNM1 l=1u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 420 420 410 {lab=m1}
C {lab_pin.sym} 420 410 3 0 {name=p37 sig_type=std_logic lab=m1}
N 380 450 360 450 {lab=m2}
C {lab_pin.sym} 360 450 0 0 {name=p38 sig_type=std_logic lab=m2}
N 420 480 420 490 {lab=vss}
C {lab_pin.sym} 420 490 1 0 {name=p39 sig_type=std_logic lab=vss}
N 420 450 440 450 {lab=vss}
C {lab_pin.sym} 440 450 2 0 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MNM2 l=1u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 420 620 410 {lab=m2}
C {lab_pin.sym} 620 410 3 0 {name=p41 sig_type=std_logic lab=m2}
N 580 450 560 450 {lab=m2}
C {lab_pin.sym} 560 450 0 0 {name=p42 sig_type=std_logic lab=m2}
N 620 480 620 490 {lab=vss}
C {lab_pin.sym} 620 490 1 0 {name=p43 sig_type=std_logic lab=vss}
N 620 450 640 450 {lab=vss}
C {lab_pin.sym} 640 450 2 0 {name=p44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CC model=cap_cmim w=22.105u l=22.105u m=2 spiceprefix=X}
N 800 270 800 260 {lab=hi}
C {lab_pin.sym} 800 260 3 0 {name=p45 sig_type=std_logic lab=hi}
N 800 330 800 340 {lab=vss}
C {lab_pin.sym} 800 340 1 0 {name=p46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MF l=0.45u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 120 1020 110 {lab=vdd}
C {lab_pin.sym} 1020 110 3 0 {name=p47 sig_type=std_logic lab=vdd}
N 980 150 960 150 {lab=hi}
C {lab_pin.sym} 960 150 0 0 {name=p48 sig_type=std_logic lab=hi}
N 1020 180 1020 190 {lab=out}
C {lab_pin.sym} 1020 190 1 0 {name=p49 sig_type=std_logic lab=out}
N 1020 150 1040 150 {lab=vss}
C {lab_pin.sym} 1040 150 2 0 {name=p50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MFS l=1u w=105u ng=21 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 270 1020 260 {lab=out}
C {lab_pin.sym} 1020 260 3 0 {name=p51 sig_type=std_logic lab=out}
N 980 300 960 300 {lab=vbn}
C {lab_pin.sym} 960 300 0 0 {name=p52 sig_type=std_logic lab=vbn}
N 1020 330 1020 340 {lab=vss}
C {lab_pin.sym} 1020 340 1 0 {name=p53 sig_type=std_logic lab=vss}
N 1020 300 1040 300 {lab=vss}
C {lab_pin.sym} 1040 300 2 0 {name=p54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MPD l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 270 1220 260 {lab=out}
C {lab_pin.sym} 1220 260 3 0 {name=p55 sig_type=std_logic lab=out}
N 1180 300 1160 300 {lab=pd}
C {lab_pin.sym} 1160 300 0 0 {name=p56 sig_type=std_logic lab=pd}
N 1220 330 1220 340 {lab=vss}
C {lab_pin.sym} 1220 340 1 0 {name=p57 sig_type=std_logic lab=vss}
N 1220 300 1240 300 {lab=vss}
C {lab_pin.sym} 1240 300 2 0 {name=p58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=MPH l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 420 1220 410 {lab=hi}
C {lab_pin.sym} 1220 410 3 0 {name=p59 sig_type=std_logic lab=hi}
N 1180 450 1160 450 {lab=pd}
C {lab_pin.sym} 1160 450 0 0 {name=p60 sig_type=std_logic lab=pd}
N 1220 480 1220 490 {lab=vss}
C {lab_pin.sym} 1220 490 1 0 {name=p61 sig_type=std_logic lab=vss}
N 1220 450 1240 450 {lab=vss}
C {lab_pin.sym} 1240 450 2 0 {name=p62 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p63 lab=in}
C {ipin.sym} -200 -80 0 0 {name=p64 lab=vref}
C {ipin.sym} -200 -60 0 0 {name=p65 lab=pd}
C {ipin.sym} -200 -40 0 0 {name=p66 lab=vbn}
C {ipin.sym} -200 -20 0 0 {name=p67 lab=vbp}
C {ipin.sym} -200 0 0 0 {name=p68 lab=vcp}
C {opin.sym} -100 -100 0 0 {name=p69 lab=out}
C {iopin.sym} -100 -80 0 0 {name=p70 lab=vdd}
C {iopin.sym} -100 -60 0 0 {name=p71 lab=vss}
