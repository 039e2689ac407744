v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -40 {lab=g0b}
C {lab_pin.sym} 20 -40 3 0 {name=p1 sig_type=std_logic lab=g0b}
N -20 0 -40 0 {lab=g0}
C {lab_pin.sym} -40 0 0 0 {name=p2 sig_type=std_logic lab=g0}
N 20 30 20 40 {lab=vss}
C {lab_pin.sym} 20 40 1 0 {name=p3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -30 220 -40 {lab=vdd}
C {lab_pin.sym} 220 -40 3 0 {name=p5 sig_type=std_logic lab=vdd}
N 180 0 160 0 {lab=g0}
C {lab_pin.sym} 160 0 0 0 {name=p6 sig_type=std_logic lab=g0}
N 220 30 220 40 {lab=g0b}
C {lab_pin.sym} 220 40 1 0 {name=p7 sig_type=std_logic lab=g0b}
N 220 0 240 0 {lab=vdd}
C {lab_pin.sym} 240 0 2 0 {name=p8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -30 420 -40 {lab=g1b}
C {lab_pin.sym} 420 -40 3 0 {name=p9 sig_type=std_logic lab=g1b}
N 380 0 360 0 {lab=g1}
C {lab_pin.sym} 360 0 0 0 {name=p10 sig_type=std_logic lab=g1}
N 420 30 420 40 {lab=vss}
C {lab_pin.sym} 420 40 1 0 {name=p11 sig_type=std_logic lab=vss}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -30 620 -40 {lab=vdd}
C {lab_pin.sym} 620 -40 3 0 {name=p13 sig_type=std_logic lab=vdd}
N 580 0 560 0 {lab=g1}
C {lab_pin.sym} 560 0 0 0 {name=p14 sig_type=std_logic lab=g1}
N 620 30 620 40 {lab=g1b}
C {lab_pin.sym} 620 40 1 0 {name=p15 sig_type=std_logic lab=g1b}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 2 0 {name=p16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MA0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -30 820 -40 {lab=s0}
C {lab_pin.sym} 820 -40 3 0 {name=p17 sig_type=std_logic lab=s0}
N 780 0 760 0 {lab=g1}
C {lab_pin.sym} 760 0 0 0 {name=p18 sig_type=std_logic lab=g1}
N 820 30 820 40 {lab=vss}
C {lab_pin.sym} 820 40 1 0 {name=p19 sig_type=std_logic lab=vss}
N 820 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 2 0 {name=p20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -30 1020 -40 {lab=s0}
C {lab_pin.sym} 1020 -40 3 0 {name=p21 sig_type=std_logic lab=s0}
N 980 0 960 0 {lab=g0}
C {lab_pin.sym} 960 0 0 0 {name=p22 sig_type=std_logic lab=g0}
N 1020 30 1020 40 {lab=vss}
C {lab_pin.sym} 1020 40 1 0 {name=p23 sig_type=std_logic lab=vss}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 2 0 {name=p24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MC0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 170 20 160 {lab=s0}
C {lab_pin.sym} 20 160 3 0 {name=p25 sig_type=std_logic lab=s0}
N -20 200 -40 200 {lab=pd}
C {lab_pin.sym} -40 200 0 0 {name=p26 sig_type=std_logic lab=pd}
N 20 230 20 240 {lab=vss}
C {lab_pin.sym} 20 240 1 0 {name=p27 sig_type=std_logic lab=vss}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 2 0 {name=p28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MD0 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 170 220 160 {lab=vdd}
C {lab_pin.sym} 220 160 3 0 {name=p29 sig_type=std_logic lab=vdd}
N 180 200 160 200 {lab=g1}
C {lab_pin.sym} 160 200 0 0 {name=p30 sig_type=std_logic lab=g1}
N 220 230 220 240 {lab=a0}
C {lab_pin.sym} 220 240 1 0 {name=p31 sig_type=std_logic lab=a0}
N 220 200 240 200 {lab=vdd}
C {lab_pin.sym} 240 200 2 0 {name=p32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=ME0 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 170 420 160 {lab=a0}
C {lab_pin.sym} 420 160 3 0 {name=p33 sig_type=std_logic lab=a0}
N 380 200 360 200 {lab=g0}
C {lab_pin.sym} 360 200 0 0 {name=p34 sig_type=std_logic lab=g0}
N 420 230 420 240 {lab=b0}
C {lab_pin.sym} 420 240 1 0 {name=p35 sig_type=std_logic lab=b0}
N 420 200 440 200 {lab=vdd}
C {lab_pin.sym} 440 200 2 0 {name=p36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MF0 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 170 620 160 {lab=b0}
C {lab_pin.sym} 620 160 3 0 {name=p37 sig_type=std_logic lab=b0}
N 580 200 560 200 {lab=pd}
C {lab_pin.sym} 560 200 0 0 {name=p38 sig_type=std_logic lab=pd}
N 620 230 620 240 {lab=s0}
C {lab_pin.sym} 620 240 1 0 {name=p39 sig_type=std_logic lab=s0}
N 620 200 640 200 {lab=vdd}
C {lab_pin.sym} 640 200 2 0 {name=p40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 170 820 160 {lab=s1}
C {lab_pin.sym} 820 160 3 0 {name=p41 sig_type=std_logic lab=s1}
N 780 200 760 200 {lab=g1}
C {lab_pin.sym} 760 200 0 0 {name=p42 sig_type=std_logic lab=g1}
N 820 230 820 240 {lab=vss}
C {lab_pin.sym} 820 240 1 0 {name=p43 sig_type=std_logic lab=vss}
N 820 200 840 200 {lab=vss}
C {lab_pin.sym} 840 200 2 0 {name=p44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 170 1020 160 {lab=s1}
C {lab_pin.sym} 1020 160 3 0 {name=p45 sig_type=std_logic lab=s1}
N 980 200 960 200 {lab=g0b}
C {lab_pin.sym} 960 200 0 0 {name=p46 sig_type=std_logic lab=g0b}
N 1020 230 1020 240 {lab=vss}
C {lab_pin.sym} 1020 240 1 0 {name=p47 sig_type=std_logic lab=vss}
N 1020 200 1040 200 {lab=vss}
C {lab_pin.sym} 1040 200 2 0 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 370 20 360 {lab=s1}
C {lab_pin.sym} 20 360 3 0 {name=p49 sig_type=std_logic lab=s1}
N -20 400 -40 400 {lab=pd}
C {lab_pin.sym} -40 400 0 0 {name=p50 sig_type=std_logic lab=pd}
N 20 430 20 440 {lab=vss}
C {lab_pin.sym} 20 440 1 0 {name=p51 sig_type=std_logic lab=vss}
N 20 400 40 400 {lab=vss}
C {lab_pin.sym} 40 400 2 0 {name=p52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MD1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 370 220 360 {lab=vdd}
C {lab_pin.sym} 220 360 3 0 {name=p53 sig_type=std_logic lab=vdd}
N 180 400 160 400 {lab=g1}
C {lab_pin.sym} 160 400 0 0 {name=p54 sig_type=std_logic lab=g1}
N 220 430 220 440 {lab=a1}
C {lab_pin.sym} 220 440 1 0 {name=p55 sig_type=std_logic lab=a1}
N 220 400 240 400 {lab=vdd}
C {lab_pin.sym} 240 400 2 0 {name=p56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=ME1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 370 420 360 {lab=a1}
C {lab_pin.sym} 420 360 3 0 {name=p57 sig_type=std_logic lab=a1}
N 380 400 360 400 {lab=g0b}
C {lab_pin.sym} 360 400 0 0 {name=p58 sig_type=std_logic lab=g0b}
N 420 430 420 440 {lab=b1}
C {lab_pin.sym} 420 440 1 0 {name=p59 sig_type=std_logic lab=b1}
N 420 400 440 400 {lab=vdd}
C {lab_pin.sym} 440 400 2 0 {name=p60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MF1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 370 620 360 {lab=b1}
C {lab_pin.sym} 620 360 3 0 {name=p61 sig_type=std_logic lab=b1}
N 580 400 560 400 {lab=pd}
C {lab_pin.sym} 560 400 0 0 {name=p62 sig_type=std_logic lab=pd}
N 620 430 620 440 {lab=s1}
C {lab_pin.sym} 620 440 1 0 {name=p63 sig_type=std_logic lab=s1}
N 620 400 640 400 {lab=vdd}
C {lab_pin.sym} 640 400 2 0 {name=p64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 370 820 360 {lab=s2}
C {lab_pin.sym} 820 360 3 0 {name=p65 sig_type=std_logic lab=s2}
N 780 400 760 400 {lab=g1b}
C {lab_pin.sym} 760 400 0 0 {name=p66 sig_type=std_logic lab=g1b}
N 820 430 820 440 {lab=vss}
C {lab_pin.sym} 820 440 1 0 {name=p67 sig_type=std_logic lab=vss}
N 820 400 840 400 {lab=vss}
C {lab_pin.sym} 840 400 2 0 {name=p68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 370 1020 360 {lab=s2}
C {lab_pin.sym} 1020 360 3 0 {name=p69 sig_type=std_logic lab=s2}
N 980 400 960 400 {lab=g0}
C {lab_pin.sym} 960 400 0 0 {name=p70 sig_type=std_logic lab=g0}
N 1020 430 1020 440 {lab=vss}
C {lab_pin.sym} 1020 440 1 0 {name=p71 sig_type=std_logic lab=vss}
N 1020 400 1040 400 {lab=vss}
C {lab_pin.sym} 1040 400 2 0 {name=p72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 570 20 560 {lab=s2}
C {lab_pin.sym} 20 560 3 0 {name=p73 sig_type=std_logic lab=s2}
N -20 600 -40 600 {lab=pd}
C {lab_pin.sym} -40 600 0 0 {name=p74 sig_type=std_logic lab=pd}
N 20 630 20 640 {lab=vss}
C {lab_pin.sym} 20 640 1 0 {name=p75 sig_type=std_logic lab=vss}
N 20 600 40 600 {lab=vss}
C {lab_pin.sym} 40 600 2 0 {name=p76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MD2 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 570 220 560 {lab=vdd}
C {lab_pin.sym} 220 560 3 0 {name=p77 sig_type=std_logic lab=vdd}
N 180 600 160 600 {lab=g1b}
C {lab_pin.sym} 160 600 0 0 {name=p78 sig_type=std_logic lab=g1b}
N 220 630 220 640 {lab=a2}
C {lab_pin.sym} 220 640 1 0 {name=p79 sig_type=std_logic lab=a2}
N 220 600 240 600 {lab=vdd}
C {lab_pin.sym} 240 600 2 0 {name=p80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=ME2 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 570 420 560 {lab=a2}
C {lab_pin.sym} 420 560 3 0 {name=p81 sig_type=std_logic lab=a2}
N 380 600 360 600 {lab=g0}
C {lab_pin.sym} 360 600 0 0 {name=p82 sig_type=std_logic lab=g0}
N 420 630 420 640 {lab=b2}
C {lab_pin.sym} 420 640 1 0 {name=p83 sig_type=std_logic lab=b2}
N 420 600 440 600 {lab=vdd}
C {lab_pin.sym} 440 600 2 0 {name=p84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MF2 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 570 620 560 {lab=b2}
C {lab_pin.sym} 620 560 3 0 {name=p85 sig_type=std_logic lab=b2}
N 580 600 560 600 {lab=pd}
C {lab_pin.sym} 560 600 0 0 {name=p86 sig_type=std_logic lab=pd}
N 620 630 620 640 {lab=s2}
C {lab_pin.sym} 620 640 1 0 {name=p87 sig_type=std_logic lab=s2}
N 620 600 640 600 {lab=vdd}
C {lab_pin.sym} 640 600 2 0 {name=p88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MA3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 570 820 560 {lab=s3}
C {lab_pin.sym} 820 560 3 0 {name=p89 sig_type=std_logic lab=s3}
N 780 600 760 600 {lab=g1b}
C {lab_pin.sym} 760 600 0 0 {name=p90 sig_type=std_logic lab=g1b}
N 820 630 820 640 {lab=vss}
C {lab_pin.sym} 820 640 1 0 {name=p91 sig_type=std_logic lab=vss}
N 820 600 840 600 {lab=vss}
C {lab_pin.sym} 840 600 2 0 {name=p92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 570 1020 560 {lab=s3}
C {lab_pin.sym} 1020 560 3 0 {name=p93 sig_type=std_logic lab=s3}
N 980 600 960 600 {lab=g0b}
C {lab_pin.sym} 960 600 0 0 {name=p94 sig_type=std_logic lab=g0b}
N 1020 630 1020 640 {lab=vss}
C {lab_pin.sym} 1020 640 1 0 {name=p95 sig_type=std_logic lab=vss}
N 1020 600 1040 600 {lab=vss}
C {lab_pin.sym} 1040 600 2 0 {name=p96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MC3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 770 20 760 {lab=s3}
C {lab_pin.sym} 20 760 3 0 {name=p97 sig_type=std_logic lab=s3}
N -20 800 -40 800 {lab=pd}
C {lab_pin.sym} -40 800 0 0 {name=p98 sig_type=std_logic lab=pd}
N 20 830 20 840 {lab=vss}
C {lab_pin.sym} 20 840 1 0 {name=p99 sig_type=std_logic lab=vss}
N 20 800 40 800 {lab=vss}
C {lab_pin.sym} 40 800 2 0 {name=p100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MD3 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 770 220 760 {lab=vdd}
C {lab_pin.sym} 220 760 3 0 {name=p101 sig_type=std_logic lab=vdd}
N 180 800 160 800 {lab=g1b}
C {lab_pin.sym} 160 800 0 0 {name=p102 sig_type=std_logic lab=g1b}
N 220 830 220 840 {lab=a3}
C {lab_pin.sym} 220 840 1 0 {name=p103 sig_type=std_logic lab=a3}
N 220 800 240 800 {lab=vdd}
C {lab_pin.sym} 240 800 2 0 {name=p104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=ME3 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 770 420 760 {lab=a3}
C {lab_pin.sym} 420 760 3 0 {name=p105 sig_type=std_logic lab=a3}
N 380 800 360 800 {lab=g0b}
C {lab_pin.sym} 360 800 0 0 {name=p106 sig_type=std_logic lab=g0b}
N 420 830 420 840 {lab=b3}
C {lab_pin.sym} 420 840 1 0 {name=p107 sig_type=std_logic lab=b3}
N 420 800 440 800 {lab=vdd}
C {lab_pin.sym} 440 800 2 0 {name=p108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MF3 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 770 620 760 {lab=b3}
C {lab_pin.sym} 620 760 3 0 {name=p109 sig_type=std_logic lab=b3}
N 580 800 560 800 {lab=pd}
C {lab_pin.sym} 560 800 0 0 {name=p110 sig_type=std_logic lab=pd}
N 620 830 620 840 {lab=s3}
C {lab_pin.sym} 620 840 1 0 {name=p111 sig_type=std_logic lab=s3}
N 620 800 640 800 {lab=vdd}
C {lab_pin.sym} 640 800 2 0 {name=p112 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 0 0 0 {name=pg0 lab=g0}
C {ipin.sym} -400 40 0 0 {name=pg1 lab=g1}
C {ipin.sym} -400 80 0 0 {name=ppd lab=pd}
C {opin.sym} -400 120 0 0 {name=ps0 lab=s0}
C {opin.sym} -400 160 0 0 {name=ps1 lab=s1}
C {opin.sym} -400 200 0 0 {name=ps2 lab=s2}
C {opin.sym} -400 240 0 0 {name=ps3 lab=s3}
C {iopin.sym} -400 280 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 320 0 0 {name=pvss lab=vss}
