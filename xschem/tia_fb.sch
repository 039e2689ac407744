v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0_0 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -30 0 -40 {lab=in}
C {lab_pin.sym} 0 -40 3 0 {name=p1 sig_type=std_logic lab=in}
N 0 30 0 40 {lab=x0}
C {lab_pin.sym} 0 40 1 0 {name=p2 sig_type=std_logic lab=x0}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C0 model=cap_cmim w=25.555u l=25.555u m=3 spiceprefix=X}
N 150 -30 150 -40 {lab=in}
C {lab_pin.sym} 150 -40 3 0 {name=p3 sig_type=std_logic lab=in}
N 150 30 150 40 {lab=x0}
C {lab_pin.sym} 150 40 1 0 {name=p4 sig_type=std_logic lab=x0}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN0 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -30 320 -40 {lab=x0}
C {lab_pin.sym} 320 -40 3 0 {name=p5 sig_type=std_logic lab=x0}
N 280 0 260 0 {lab=s0}
C {lab_pin.sym} 260 0 0 0 {name=p6 sig_type=std_logic lab=s0}
N 320 30 320 40 {lab=out}
C {lab_pin.sym} 320 40 1 0 {name=p7 sig_type=std_logic lab=out}
N 320 0 340 0 {lab=vss}
C {lab_pin.sym} 340 0 2 0 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 150 0 0 {name=MP0 l=0.4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 180 320 190 {lab=x0}
C {lab_pin.sym} 320 190 1 0 {name=p9 sig_type=std_logic lab=x0}
N 280 150 260 150 {lab=sb0}
C {lab_pin.sym} 260 150 0 0 {name=p10 sig_type=std_logic lab=sb0}
N 320 120 320 110 {lab=out}
C {lab_pin.sym} 320 110 3 0 {name=p11 sig_type=std_logic lab=out}
N 320 150 340 150 {lab=vdd}
C {lab_pin.sym} 340 150 2 0 {name=p12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 350 0 0 {name=MPI0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 380 320 390 {lab=sb0}
C {lab_pin.sym} 320 390 1 0 {name=p13 sig_type=std_logic lab=sb0}
N 280 350 260 350 {lab=s0}
C {lab_pin.sym} 260 350 0 0 {name=p14 sig_type=std_logic lab=s0}
N 320 320 320 310 {lab=vdd}
C {lab_pin.sym} 320 310 3 0 {name=p15 sig_type=std_logic lab=vdd}
N 320 350 340 350 {lab=vdd}
C {lab_pin.sym} 340 350 2 0 {name=p16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MNI0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 470 320 460 {lab=sb0}
C {lab_pin.sym} 320 460 3 0 {name=p17 sig_type=std_logic lab=sb0}
N 280 500 260 500 {lab=s0}
C {lab_pin.sym} 260 500 0 0 {name=p18 sig_type=std_logic lab=s0}
N 320 530 320 540 {lab=vss}
C {lab_pin.sym} 320 540 1 0 {name=p19 sig_type=std_logic lab=vss}
N 320 500 340 500 {lab=vss}
C {lab_pin.sym} 340 500 2 0 {name=p20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1_0 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 -30 600 -40 {lab=in}
C {lab_pin.sym} 600 -40 3 0 {name=p21 sig_type=std_logic lab=in}
N 600 30 600 40 {lab=r1_1}
C {lab_pin.sym} 600 40 1 0 {name=p22 sig_type=std_logic lab=r1_1}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R1_1 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 70 600 60 {lab=r1_1}
C {lab_pin.sym} 600 60 3 0 {name=p23 sig_type=std_logic lab=r1_1}
N 600 130 600 140 {lab=x1}
C {lab_pin.sym} 600 140 1 0 {name=p24 sig_type=std_logic lab=x1}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C1 model=cap_cmim w=22.12u l=22.12u m=2 spiceprefix=X}
N 750 -30 750 -40 {lab=in}
C {lab_pin.sym} 750 -40 3 0 {name=p25 sig_type=std_logic lab=in}
N 750 30 750 40 {lab=x1}
C {lab_pin.sym} 750 40 1 0 {name=p26 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN1 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -30 920 -40 {lab=x1}
C {lab_pin.sym} 920 -40 3 0 {name=p27 sig_type=std_logic lab=x1}
N 880 0 860 0 {lab=s1}
C {lab_pin.sym} 860 0 0 0 {name=p28 sig_type=std_logic lab=s1}
N 920 30 920 40 {lab=out}
C {lab_pin.sym} 920 40 1 0 {name=p29 sig_type=std_logic lab=out}
N 920 0 940 0 {lab=vss}
C {lab_pin.sym} 940 0 2 0 {name=p30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 150 0 0 {name=MP1 l=0.4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 180 920 190 {lab=x1}
C {lab_pin.sym} 920 190 1 0 {name=p31 sig_type=std_logic lab=x1}
N 880 150 860 150 {lab=sb1}
C {lab_pin.sym} 860 150 0 0 {name=p32 sig_type=std_logic lab=sb1}
N 920 120 920 110 {lab=out}
C {lab_pin.sym} 920 110 3 0 {name=p33 sig_type=std_logic lab=out}
N 920 150 940 150 {lab=vdd}
C {lab_pin.sym} 940 150 2 0 {name=p34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 350 0 0 {name=MPI1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 380 920 390 {lab=sb1}
C {lab_pin.sym} 920 390 1 0 {name=p35 sig_type=std_logic lab=sb1}
N 880 350 860 350 {lab=s1}
C {lab_pin.sym} 860 350 0 0 {name=p36 sig_type=std_logic lab=s1}
N 920 320 920 310 {lab=vdd}
C {lab_pin.sym} 920 310 3 0 {name=p37 sig_type=std_logic lab=vdd}
N 920 350 940 350 {lab=vdd}
C {lab_pin.sym} 940 350 2 0 {name=p38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MNI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 470 920 460 {lab=sb1}
C {lab_pin.sym} 920 460 3 0 {name=p39 sig_type=std_logic lab=sb1}
N 880 500 860 500 {lab=s1}
C {lab_pin.sym} 860 500 0 0 {name=p40 sig_type=std_logic lab=s1}
N 920 530 920 540 {lab=vss}
C {lab_pin.sym} 920 540 1 0 {name=p41 sig_type=std_logic lab=vss}
N 920 500 940 500 {lab=vss}
C {lab_pin.sym} 940 500 2 0 {name=p42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2_0 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 -30 1200 -40 {lab=in}
C {lab_pin.sym} 1200 -40 3 0 {name=p43 sig_type=std_logic lab=in}
N 1200 30 1200 40 {lab=r2_1}
C {lab_pin.sym} 1200 40 1 0 {name=p44 sig_type=std_logic lab=r2_1}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=R2_1 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 70 1200 60 {lab=r2_1}
C {lab_pin.sym} 1200 60 3 0 {name=p45 sig_type=std_logic lab=r2_1}
N 1200 130 1200 140 {lab=r2_2}
C {lab_pin.sym} 1200 140 1 0 {name=p46 sig_type=std_logic lab=r2_2}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R2_2 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 170 1200 160 {lab=r2_2}
C {lab_pin.sym} 1200 160 3 0 {name=p47 sig_type=std_logic lab=r2_2}
N 1200 230 1200 240 {lab=r2_3}
C {lab_pin.sym} 1200 240 1 0 {name=p48 sig_type=std_logic lab=r2_3}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R2_3 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 270 1200 260 {lab=r2_3}
C {lab_pin.sym} 1200 260 3 0 {name=p49 sig_type=std_logic lab=r2_3}
N 1200 330 1200 340 {lab=x2}
C {lab_pin.sym} 1200 340 1 0 {name=p50 sig_type=std_logic lab=x2}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=C2 model=cap_cmim w=24.595u l=24.595u m=1 spiceprefix=X}
N 1350 -30 1350 -40 {lab=in}
C {lab_pin.sym} 1350 -40 3 0 {name=p51 sig_type=std_logic lab=in}
N 1350 30 1350 40 {lab=x2}
C {lab_pin.sym} 1350 40 1 0 {name=p52 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 -30 1520 -40 {lab=x2}
C {lab_pin.sym} 1520 -40 3 0 {name=p53 sig_type=std_logic lab=x2}
N 1480 0 1460 0 {lab=s2}
C {lab_pin.sym} 1460 0 0 0 {name=p54 sig_type=std_logic lab=s2}
N 1520 30 1520 40 {lab=out}
C {lab_pin.sym} 1520 40 1 0 {name=p55 sig_type=std_logic lab=out}
N 1520 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 2 0 {name=p56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 150 0 0 {name=MP2 l=0.4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 180 1520 190 {lab=x2}
C {lab_pin.sym} 1520 190 1 0 {name=p57 sig_type=std_logic lab=x2}
N 1480 150 1460 150 {lab=sb2}
C {lab_pin.sym} 1460 150 0 0 {name=p58 sig_type=std_logic lab=sb2}
N 1520 120 1520 110 {lab=out}
C {lab_pin.sym} 1520 110 3 0 {name=p59 sig_type=std_logic lab=out}
N 1520 150 1540 150 {lab=vdd}
C {lab_pin.sym} 1540 150 2 0 {name=p60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 350 0 0 {name=MPI2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 380 1520 390 {lab=sb2}
C {lab_pin.sym} 1520 390 1 0 {name=p61 sig_type=std_logic lab=sb2}
N 1480 350 1460 350 {lab=s2}
C {lab_pin.sym} 1460 350 0 0 {name=p62 sig_type=std_logic lab=s2}
N 1520 320 1520 310 {lab=vdd}
C {lab_pin.sym} 1520 310 3 0 {name=p63 sig_type=std_logic lab=vdd}
N 1520 350 1540 350 {lab=vdd}
C {lab_pin.sym} 1540 350 2 0 {name=p64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MNI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 470 1520 460 {lab=sb2}
C {lab_pin.sym} 1520 460 3 0 {name=p65 sig_type=std_logic lab=sb2}
N 1480 500 1460 500 {lab=s2}
C {lab_pin.sym} 1460 500 0 0 {name=p66 sig_type=std_logic lab=s2}
N 1520 530 1520 540 {lab=vss}
C {lab_pin.sym} 1520 540 1 0 {name=p67 sig_type=std_logic lab=vss}
N 1520 500 1540 500 {lab=vss}
C {lab_pin.sym} 1540 500 2 0 {name=p68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3_0 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 -30 1800 -40 {lab=in}
C {lab_pin.sym} 1800 -40 3 0 {name=p69 sig_type=std_logic lab=in}
N 1800 30 1800 40 {lab=r3_1}
C {lab_pin.sym} 1800 40 1 0 {name=p70 sig_type=std_logic lab=r3_1}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=R3_1 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 70 1800 60 {lab=r3_1}
C {lab_pin.sym} 1800 60 3 0 {name=p71 sig_type=std_logic lab=r3_1}
N 1800 130 1800 140 {lab=r3_2}
C {lab_pin.sym} 1800 140 1 0 {name=p72 sig_type=std_logic lab=r3_2}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R3_2 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 170 1800 160 {lab=r3_2}
C {lab_pin.sym} 1800 160 3 0 {name=p73 sig_type=std_logic lab=r3_2}
N 1800 230 1800 240 {lab=r3_3}
C {lab_pin.sym} 1800 240 1 0 {name=p74 sig_type=std_logic lab=r3_3}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R3_3 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 270 1800 260 {lab=r3_3}
C {lab_pin.sym} 1800 260 3 0 {name=p75 sig_type=std_logic lab=r3_3}
N 1800 330 1800 340 {lab=r3_4}
C {lab_pin.sym} 1800 340 1 0 {name=p76 sig_type=std_logic lab=r3_4}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R3_4 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 370 1800 360 {lab=r3_4}
C {lab_pin.sym} 1800 360 3 0 {name=p77 sig_type=std_logic lab=r3_4}
N 1800 430 1800 440 {lab=r3_5}
C {lab_pin.sym} 1800 440 1 0 {name=p78 sig_type=std_logic lab=r3_5}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=R3_5 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 470 1800 460 {lab=r3_5}
C {lab_pin.sym} 1800 460 3 0 {name=p79 sig_type=std_logic lab=r3_5}
N 1800 530 1800 540 {lab=r3_6}
C {lab_pin.sym} 1800 540 1 0 {name=p80 sig_type=std_logic lab=r3_6}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=R3_6 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 570 1800 560 {lab=r3_6}
C {lab_pin.sym} 1800 560 3 0 {name=p81 sig_type=std_logic lab=r3_6}
N 1800 630 1800 640 {lab=r3_7}
C {lab_pin.sym} 1800 640 1 0 {name=p82 sig_type=std_logic lab=r3_7}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=R3_7 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 670 1800 660 {lab=r3_7}
C {lab_pin.sym} 1800 660 3 0 {name=p83 sig_type=std_logic lab=r3_7}
N 1800 730 1800 740 {lab=x3}
C {lab_pin.sym} 1800 740 1 0 {name=p84 sig_type=std_logic lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1950 0 0 0 {name=C3 model=cap_cmim w=19.92u l=19.92u m=1 spiceprefix=X}
N 1950 -30 1950 -40 {lab=in}
C {lab_pin.sym} 1950 -40 3 0 {name=p85 sig_type=std_logic lab=in}
N 1950 30 1950 40 {lab=x3}
C {lab_pin.sym} 1950 40 1 0 {name=p86 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN3 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 -30 2120 -40 {lab=x3}
C {lab_pin.sym} 2120 -40 3 0 {name=p87 sig_type=std_logic lab=x3}
N 2080 0 2060 0 {lab=s3}
C {lab_pin.sym} 2060 0 0 0 {name=p88 sig_type=std_logic lab=s3}
N 2120 30 2120 40 {lab=out}
C {lab_pin.sym} 2120 40 1 0 {name=p89 sig_type=std_logic lab=out}
N 2120 0 2140 0 {lab=vss}
C {lab_pin.sym} 2140 0 2 0 {name=p90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 150 0 0 {name=MP3 l=0.4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2120 180 2120 190 {lab=x3}
C {lab_pin.sym} 2120 190 1 0 {name=p91 sig_type=std_logic lab=x3}
N 2080 150 2060 150 {lab=sb3}
C {lab_pin.sym} 2060 150 0 0 {name=p92 sig_type=std_logic lab=sb3}
N 2120 120 2120 110 {lab=out}
C {lab_pin.sym} 2120 110 3 0 {name=p93 sig_type=std_logic lab=out}
N 2120 150 2140 150 {lab=vdd}
C {lab_pin.sym} 2140 150 2 0 {name=p94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 350 0 0 {name=MPI3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2120 380 2120 390 {lab=sb3}
C {lab_pin.sym} 2120 390 1 0 {name=p95 sig_type=std_logic lab=sb3}
N 2080 350 2060 350 {lab=s3}
C {lab_pin.sym} 2060 350 0 0 {name=p96 sig_type=std_logic lab=s3}
N 2120 320 2120 310 {lab=vdd}
C {lab_pin.sym} 2120 310 3 0 {name=p97 sig_type=std_logic lab=vdd}
N 2120 350 2140 350 {lab=vdd}
C {lab_pin.sym} 2140 350 2 0 {name=p98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=MNI3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 470 2120 460 {lab=sb3}
C {lab_pin.sym} 2120 460 3 0 {name=p99 sig_type=std_logic lab=sb3}
N 2080 500 2060 500 {lab=s3}
C {lab_pin.sym} 2060 500 0 0 {name=p100 sig_type=std_logic lab=s3}
N 2120 530 2120 540 {lab=vss}
C {lab_pin.sym} 2120 540 1 0 {name=p101 sig_type=std_logic lab=vss}
N 2120 500 2140 500 {lab=vss}
C {lab_pin.sym} 2140 500 2 0 {name=p102 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RD0 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 -30 -300 -40 {lab=vss}
C {lab_pin.sym} -300 -40 3 0 {name=p103 sig_type=std_logic lab=vss}
N -300 30 -300 40 {lab=vss}
C {lab_pin.sym} -300 40 1 0 {name=p104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -300 150 0 0 {name=RD1 w=1u l=24.045u model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 120 -300 110 {lab=vss}
C {lab_pin.sym} -300 110 3 0 {name=p105 sig_type=std_logic lab=vss}
N -300 180 -300 190 {lab=vss}
C {lab_pin.sym} -300 190 1 0 {name=p106 sig_type=std_logic lab=vss}
C {iopin.sym} -600 0 0 0 {name=pin lab=in}
C {iopin.sym} -600 100 0 0 {name=pout lab=out}
C {iopin.sym} -600 200 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -600 300 0 0 {name=pvss lab=vss}
C {ipin.sym} -600 500 0 0 {name=ps0 lab=s0}
C {ipin.sym} -600 600 0 0 {name=ps1 lab=s1}
C {ipin.sym} -600 700 0 0 {name=ps2 lab=s2}
C {ipin.sym} -600 800 0 0 {name=ps3 lab=s3}
