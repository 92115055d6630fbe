v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 560 -1240 1880 -1240 {}
C {lab_pin.sym} 560 -1240 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} 1880 -1240 0 0 {name=p2 lab=vdd}
N 120 0 1880 0 {}
C {lab_pin.sym} 120 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {iopin.sym} 1880 0 0 0 {name=p4 lab=vss}
T {Detector and cascodes} 40 -1400 0 0 0.4 0.4 {}
T {Mirror and gain stage} 1100 -1400 0 0 0.4 0.4 {}
T {Bias, reference and start-up} 40 200 0 0 0.4 0.4 {}
C {ipin.sym} 60 -600 0 0 {name=p5 lab=rf}
C {sg13g2_pr/cap_cmim.sym} 200 -540 0 0 {name=cc1,cc2,cc3,cc4,cc5,cc6,cc7,cc8,cc9,cc10,cc11,cc12,cc13,cc14,cc15,cc16 w=12.9u l=12.9u model=cap_cmim spiceprefix=X hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 60 -600 200 -600 {}
N 200 -600 200 -570 {}
N 200 -510 200 -500 {}
N 200 -500 320 -500 {}
T {cc1 to cc16} 215 -580 0 0 0.2 0.2 {}
T {cap_cmim 12.9u x 12.9u} 215 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -500 0 0 {name=l6 sig_type=std_logic lab=bd}
C {wur_pair.sym} 700 -500 0 0 {name=pair}
N 320 -500 560 -500 {}
C {res_pair.sym} 360 -700 0 0 {name=rb cell=wur_rb}
N 320 -640 320 -500 {}
N 400 -640 400 -600 {}
C {lab_pin.sym} 400 -600 0 1 {name=l7 sig_type=std_logic lab=br}
N 320 -760 320 -800 {}
N 320 -800 400 -800 {}
N 400 -800 400 -760 {}
C {lab_pin.sym} 320 -800 0 0 {name=l8 sig_type=std_logic lab=vb}
N 440 -700 460 -700 {}
C {lab_pin.sym} 460 -700 0 1 {name=l9 sig_type=std_logic lab=vss}
C {ipin.sym} 60 -300 0 0 {name=p10 lab=br}
C {sg13g2_pr/cap_cmim.sym} 240 -240 0 0 {name=ccr1,ccr2,ccr3,ccr4,ccr5,ccr6,ccr7,ccr8,ccr9,ccr10,ccr11,ccr12,ccr13,ccr14,ccr15,ccr16 w=12.9u l=12.9u model=cap_cmim spiceprefix=X hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 60 -300 240 -300 {}
N 240 -300 240 -270 {}
T {ccr1 to ccr16} 255 -280 0 0 0.2 0.2 {}
T {cap_cmim 12.9u x 12.9u} 255 -260 0 0 0.2 0.2 {}
N 240 -210 240 0 {}
N 840 -500 880 -500 {}
C {lab_pin.sym} 880 -500 0 1 {name=l11 sig_type=std_logic lab=br}
N 840 -440 880 -440 {}
C {lab_pin.sym} 880 -440 0 1 {name=l12 sig_type=std_logic lab=vss}
N 620 -420 620 -380 {}
N 620 -380 700 -380 {}
N 700 -380 780 -380 {}
N 780 -380 780 -420 {}
N 700 -380 700 -300 {}
C {lab_pin.sym} 700 -300 0 0 {name=l13 sig_type=std_logic lab=e}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -200 0 0 {name=mt1,mt2,mt3,mt4,mt5,mt6,mt7,mt8 w=2u l=8u ng=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
T {mt1 to mt8} 730 -230 0 0 0.2 0.2 {}
T {sg13_lv_nmos 2u / 8u} 730 -210 0 0 0.2 0.2 {}
N 700 -300 700 -230 {}
N 700 -170 700 0 {}
N 660 -200 620 -200 {}
C {lab_pin.sym} 620 -200 0 0 {name=l14 sig_type=std_logic lab=n}
C {lab_pin.sym} 700 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 -240 0 0 {name=cf w=73u l=73u model=cap_cmim spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 700 -300 860 -300 {}
N 860 -300 860 -270 {}
N 860 -210 860 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -780 0 1 {name=mcd w=2u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -780 0 0 {name=mcr w=2u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 620 -750 620 -660 {}
N 620 -660 620 -580 {}
N 780 -750 780 -660 {}
N 780 -660 780 -580 {}
N 660 -780 700 -780 {}
N 700 -780 740 -780 {}
C {lab_pin.sym} 700 -780 0 0 {name=l16 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 620 -780 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -780 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 -630 0 0 {name=cxd w=25u l=64u model=cap_cmim spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 620 -660 580 -660 {}
N 580 -660 540 -660 {}
C {lab_pin.sym} 580 -660 0 0 {name=l19 sig_type=std_logic lab=cxd}
N 540 -600 540 -580 {}
C {lab_pin.sym} 540 -580 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 -630 0 0 {name=cxr w=25u l=64u model=cap_cmim spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 780 -660 820 -660 {}
N 820 -660 860 -660 {}
C {lab_pin.sym} 820 -660 0 1 {name=l21 sig_type=std_logic lab=cxr}
N 860 -600 860 -580 {}
C {lab_pin.sym} 860 -580 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -1000 0 0 {name=l23 sig_type=std_logic lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -900 0 0 {name=cvb w=10u l=10u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 100 -1000 100 -900 {}
N 140 -930 170 -930 {}
N 170 -930 170 -900 {}
N 170 -900 170 -870 {}
N 170 -870 140 -870 {}
N 140 -900 170 -900 {}
N 170 -870 170 -840 {}
C {lab_pin.sym} 170 -840 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 200 -1000 3 0 {name=rcas1 w=0.5u l=100u model=rhigh body=vss b=0 spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rhigh.sym} 300 -1000 3 0 {name=rcas2 w=0.5u l=100u model=rhigh body=vss b=0 spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rhigh.sym} 400 -1000 3 0 {name=rcas3 w=0.5u l=100u model=rhigh body=vss b=0 spiceprefix=X
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 100 -1000 170 -1000 {}
N 230 -1000 270 -1000 {}
C {lab_pin.sym} 250 -1000 0 0 {name=l25 sig_type=std_logic lab=vcas1}
N 330 -1000 370 -1000 {}
C {lab_pin.sym} 350 -1000 0 0 {name=l26 sig_type=std_logic lab=vcas2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -900 0 0 {name=ccas w=10u l=10u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 430 -1000 480 -1000 {}
N 480 -1000 480 -900 {}
C {lab_pin.sym} 480 -1000 0 1 {name=l27 sig_type=std_logic lab=vcas}
N 520 -930 550 -930 {}
N 550 -930 550 -900 {}
N 550 -900 550 -870 {}
N 550 -870 520 -870 {}
N 520 -900 550 -900 {}
N 550 -870 550 -840 {}
C {lab_pin.sym} 550 -840 0 1 {name=l28 sig_type=std_logic lab=vss}
C {wur_mirror.sym} 700 -1000 0 1 {name=mirror}
N 620 -810 620 -880 {}
N 620 -880 620 -920 {}
N 780 -810 780 -880 {}
N 780 -880 780 -920 {}
N 700 -920 700 -880 {}
N 700 -880 780 -880 {}
C {lab_pin.sym} 620 -880 0 0 {name=l29 sig_type=std_logic lab=cd}
C {lab_pin.sym} 780 -880 0 1 {name=l30 sig_type=std_logic lab=cr}
N 700 -1080 700 -1240 {}
C {lab_pin.sym} 580 -1000 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1120 0 0 {name=mcl2 w=0.15u l=10u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1020 0 0 {name=mcl1 w=0.15u l=10u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1120 -1150 1120 -1240 {}
N 1120 -1090 1120 -1070 {}
N 1120 -1070 1120 -1050 {}
C {lab_pin.sym} 1120 -1070 0 1 {name=l32 sig_type=std_logic lab=cl1}
N 1080 -1120 1040 -1120 {}
N 1040 -1120 1040 -1020 {}
N 1040 -1020 1080 -1020 {}
N 1040 -1020 1040 -940 {}
N 1040 -940 1120 -940 {}
N 1120 -940 1120 -990 {}
C {lab_pin.sym} 1040 -940 0 0 {name=l33 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1120 -1120 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -1020 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1120 0 0 {name=m6 w=4u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1320 -1150 1320 -1240 {}
N 1120 -940 1240 -940 {}
N 1240 -940 1240 -1120 {}
N 1240 -1120 1280 -1120 {}
C {lab_pin.sym} 1320 -1120 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -560 0 0 {name=m7a w=0.15u l=1.2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -460 0 0 {name=m7b w=0.15u l=1.2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1320 -1090 1320 -700 {}
N 1320 -700 1320 -590 {}
N 1320 -530 1320 -510 {}
N 1320 -510 1320 -490 {}
C {lab_pin.sym} 1320 -510 0 1 {name=l37 sig_type=std_logic lab=m7}
N 1320 -430 1320 0 {}
N 1280 -560 1240 -560 {}
N 1240 -560 1240 -460 {}
N 1240 -460 1280 -460 {}
N 1240 -460 1200 -460 {}
C {lab_pin.sym} 1200 -460 0 0 {name=l38 sig_type=std_logic lab=n}
C {lab_pin.sym} 1320 -560 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -460 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -700 0 0 {name=l41 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -800 0 0 {name=mi1p w=0.15u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -600 0 0 {name=mi1n w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1480 -830 1480 -1240 {}
C {lab_pin.sym} 1480 -570 0 1 {name=l96 sig_type=std_logic lab=sf}
N 1480 -770 1480 -700 {}
N 1480 -700 1480 -630 {}
N 1440 -800 1420 -800 {}
N 1420 -800 1420 -700 {}
N 1420 -700 1420 -600 {}
N 1420 -600 1440 -600 {}
C {lab_pin.sym} 1480 -800 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -600 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -800 0 0 {name=mi2p w=0.5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -600 0 0 {name=mi2n w=0.5u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 1660 -830 1660 -1240 {}
N 1660 -570 1660 0 {}
N 1660 -770 1660 -700 {}
N 1660 -700 1660 -630 {}
N 1620 -800 1600 -800 {}
N 1600 -800 1600 -700 {}
N 1600 -700 1600 -600 {}
N 1600 -600 1620 -600 {}
C {lab_pin.sym} 1660 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -600 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1320 -700 1420 -700 {}
N 1480 -700 1600 -700 {}
C {lab_pin.sym} 1480 -700 0 1 {name=l46 sig_type=std_logic lab=gb}
N 1660 -700 1760 -700 {}
C {opin.sym} 1760 -700 0 0 {name=p47 lab=out}
N 120 300 1100 300 {}
C {lab_pin.sym} 120 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
N 120 1140 1100 1140 {}
C {lab_pin.sym} 120 1140 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=mk w=2u l=8u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=mlk w=1u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 500 0 0 {name=ms w=0.15u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 220 390 220 300 {}
N 360 470 360 300 {}
N 180 420 140 420 {}
C {lab_pin.sym} 140 420 0 0 {name=l50 sig_type=std_logic lab=p}
N 220 450 220 500 {}
N 220 500 220 790 {}
N 220 500 320 500 {}
C {lab_pin.sym} 220 500 0 0 {name=l51 sig_type=std_logic lab=su}
N 180 820 160 820 {}
N 160 820 160 880 {}
N 160 880 220 880 {}
N 220 850 220 880 {}
N 220 880 220 1140 {}
C {lab_pin.sym} 220 420 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 500 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 820 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 1 {name=m3 w=2u l=8u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=m4 w=2u l=8u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 820 0 1 {name=m1 w=2u l=8u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 820 0 0 {name=m2a,m2b,m2c,m2d w=2u l=8u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 500 390 500 300 {}
N 720 390 720 300 {}
N 500 850 500 1140 {}
N 540 420 600 420 {}
N 600 420 680 420 {}
N 600 420 600 520 {}
N 600 520 720 520 {}
N 720 450 720 520 {}
N 720 520 720 640 {}
N 720 640 720 790 {}
C {lab_pin.sym} 720 640 0 1 {name=l55 sig_type=std_logic lab=p}
N 500 450 500 620 {}
N 500 620 500 720 {}
N 500 720 500 790 {}
N 360 530 360 620 {}
N 360 620 500 620 {}
C {lab_pin.sym} 500 620 0 0 {name=l56 sig_type=std_logic lab=n}
N 500 720 600 720 {}
N 600 720 600 820 {}
N 540 820 600 820 {}
N 600 820 680 820 {}
C {lab_pin.sym} 500 420 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 420 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 820 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 820 0 1 {name=l60 sig_type=std_logic lab=vss}
C {res_pair.sym} 760 980 0 0 {name=rref cell=wur_rref}
N 720 850 720 890 {}
N 720 890 720 920 {}
C {lab_pin.sym} 720 890 0 0 {name=l61 sig_type=std_logic lab=rs}
N 720 1040 720 1140 {}
N 800 1040 800 1140 {}
N 840 980 860 980 {}
C {lab_pin.sym} 860 980 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 420 0 0 {name=mb1,mb2 w=2u l=8u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
N 980 390 980 300 {}
N 720 520 900 520 {}
N 900 520 900 420 {}
N 900 420 940 420 {}
C {lab_pin.sym} 980 420 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 960 720 0 0 {name=qb model=npn13G2 Nx=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 980 450 980 600 {}
N 980 600 980 640 {}
N 980 640 980 690 {}
N 980 640 920 640 {}
N 920 640 920 720 {}
N 920 720 940 720 {}
N 980 600 1060 600 {}
C {lab_pin.sym} 1060 600 0 1 {name=l64 sig_type=std_logic lab=vb}
N 980 750 980 880 {}
N 980 880 800 880 {}
N 800 880 800 920 {}
C {lab_pin.sym} 980 880 0 1 {name=l65 sig_type=std_logic lab=qe}
C {lab_pin.sym} 980 720 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=csu w=2u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 280 680 0 0 {name=l90 sig_type=std_logic lab=su}
C {lab_pin.sym} 320 650 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 680 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 710 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 -300 0 0 {name=cg w=2u l=2u model=cap_cmim spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 1700 -330 1700 -360 {}
N 1700 -270 1700 -240 {}
C {lab_pin.sym} 1700 -360 0 0 {name=l94 sig_type=std_logic lab=g}
C {lab_pin.sym} 1700 -240 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -300 0 0 {name=mgf1 w=2u l=8u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1880 -330 0 1 {name=l97 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1840 -300 0 0 {name=l98 sig_type=std_logic lab=n}
C {lab_pin.sym} 1880 -300 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -270 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -300 0 0 {name=mgf2 w=2u l=8u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2040 -330 0 1 {name=l101 sig_type=std_logic lab=sf}
C {lab_pin.sym} 2000 -300 0 0 {name=l102 sig_type=std_logic lab=n}
C {lab_pin.sym} 2040 -300 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 -270 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2180 -300 0 0 {name=cgb w=10u l=40u model=cap_cmim spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 2180 -330 2180 -360 {}
N 2180 -270 2180 -240 {}
C {lab_pin.sym} 2180 -360 0 0 {name=l105 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2180 -240 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 -300 0 0 {name=cout w=3.7u l=3.7u model=cap_cmim spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 2320 -330 2320 -360 {}
N 2320 -270 2320 -240 {}
C {lab_pin.sym} 2320 -360 0 0 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 -240 0 0 {name=l108 sig_type=std_logic lab=vss}
