* The cells of bench offset
* wur
.subckt wur_pair ca ba ea cb bb eb sub
XD1 sub sub sub sub npn13G2 nx=1 selft=0
XA1 ca ba ea sub npn13G2 nx=1 selft=0
XB1 cb bb eb sub npn13G2 nx=1 selft=0
XB2 cb bb eb sub npn13G2 nx=1 selft=0
XA2 ca ba ea sub npn13G2 nx=1 selft=0
XA3 ca ba ea sub npn13G2 nx=1 selft=0
XB3 cb bb eb sub npn13G2 nx=1 selft=0
XB4 cb bb eb sub npn13G2 nx=1 selft=0
XA4 ca ba ea sub npn13G2 nx=1 selft=0
XA5 ca ba ea sub npn13G2 nx=1 selft=0
XB5 cb bb eb sub npn13G2 nx=1 selft=0
XB6 cb bb eb sub npn13G2 nx=1 selft=0
XA6 ca ba ea sub npn13G2 nx=1 selft=0
XA7 ca ba ea sub npn13G2 nx=1 selft=0
XB7 cb bb eb sub npn13G2 nx=1 selft=0
XB8 cb bb eb sub npn13G2 nx=1 selft=0
XA8 ca ba ea sub npn13G2 nx=1 selft=0
XD2 sub sub sub sub npn13G2 nx=1 selft=0
XD3 sub sub sub sub npn13G2 nx=1 selft=0
XB9 cb bb eb sub npn13G2 nx=1 selft=0
XA9 ca ba ea sub npn13G2 nx=1 selft=0
XA10 ca ba ea sub npn13G2 nx=1 selft=0
XB10 cb bb eb sub npn13G2 nx=1 selft=0
XB11 cb bb eb sub npn13G2 nx=1 selft=0
XA11 ca ba ea sub npn13G2 nx=1 selft=0
XA12 ca ba ea sub npn13G2 nx=1 selft=0
XB12 cb bb eb sub npn13G2 nx=1 selft=0
XB13 cb bb eb sub npn13G2 nx=1 selft=0
XA13 ca ba ea sub npn13G2 nx=1 selft=0
XA14 ca ba ea sub npn13G2 nx=1 selft=0
XB14 cb bb eb sub npn13G2 nx=1 selft=0
XB15 cb bb eb sub npn13G2 nx=1 selft=0
XA15 ca ba ea sub npn13G2 nx=1 selft=0
XA16 ca ba ea sub npn13G2 nx=1 selft=0
XB16 cb bb eb sub npn13G2 nx=1 selft=0
XD4 sub sub sub sub npn13G2 nx=1 selft=0
XD5 sub sub sub sub npn13G2 nx=1 selft=0
XA17 ca ba ea sub npn13G2 nx=1 selft=0
XB17 cb bb eb sub npn13G2 nx=1 selft=0
XB18 cb bb eb sub npn13G2 nx=1 selft=0
XA18 ca ba ea sub npn13G2 nx=1 selft=0
XA19 ca ba ea sub npn13G2 nx=1 selft=0
XB19 cb bb eb sub npn13G2 nx=1 selft=0
XB20 cb bb eb sub npn13G2 nx=1 selft=0
XA20 ca ba ea sub npn13G2 nx=1 selft=0
XA21 ca ba ea sub npn13G2 nx=1 selft=0
XB21 cb bb eb sub npn13G2 nx=1 selft=0
XB22 cb bb eb sub npn13G2 nx=1 selft=0
XA22 ca ba ea sub npn13G2 nx=1 selft=0
XA23 ca ba ea sub npn13G2 nx=1 selft=0
XB23 cb bb eb sub npn13G2 nx=1 selft=0
XB24 cb bb eb sub npn13G2 nx=1 selft=0
XA24 ca ba ea sub npn13G2 nx=1 selft=0
XD6 sub sub sub sub npn13G2 nx=1 selft=0
XD7 sub sub sub sub npn13G2 nx=1 selft=0
XB25 cb bb eb sub npn13G2 nx=1 selft=0
XA25 ca ba ea sub npn13G2 nx=1 selft=0
XA26 ca ba ea sub npn13G2 nx=1 selft=0
XB26 cb bb eb sub npn13G2 nx=1 selft=0
XB27 cb bb eb sub npn13G2 nx=1 selft=0
XA27 ca ba ea sub npn13G2 nx=1 selft=0
XA28 ca ba ea sub npn13G2 nx=1 selft=0
XB28 cb bb eb sub npn13G2 nx=1 selft=0
XB29 cb bb eb sub npn13G2 nx=1 selft=0
XA29 ca ba ea sub npn13G2 nx=1 selft=0
XA30 ca ba ea sub npn13G2 nx=1 selft=0
XB30 cb bb eb sub npn13G2 nx=1 selft=0
XB31 cb bb eb sub npn13G2 nx=1 selft=0
XA31 ca ba ea sub npn13G2 nx=1 selft=0
XA32 ca ba ea sub npn13G2 nx=1 selft=0
XB32 cb bb eb sub npn13G2 nx=1 selft=0
XD8 sub sub sub sub npn13G2 nx=1 selft=0
XD9 sub sub sub sub npn13G2 nx=1 selft=0
XA33 ca ba ea sub npn13G2 nx=1 selft=0
XB33 cb bb eb sub npn13G2 nx=1 selft=0
XB34 cb bb eb sub npn13G2 nx=1 selft=0
XA34 ca ba ea sub npn13G2 nx=1 selft=0
XA35 ca ba ea sub npn13G2 nx=1 selft=0
XB35 cb bb eb sub npn13G2 nx=1 selft=0
XB36 cb bb eb sub npn13G2 nx=1 selft=0
XA36 ca ba ea sub npn13G2 nx=1 selft=0
XA37 ca ba ea sub npn13G2 nx=1 selft=0
XB37 cb bb eb sub npn13G2 nx=1 selft=0
XB38 cb bb eb sub npn13G2 nx=1 selft=0
XA38 ca ba ea sub npn13G2 nx=1 selft=0
XA39 ca ba ea sub npn13G2 nx=1 selft=0
XB39 cb bb eb sub npn13G2 nx=1 selft=0
XB40 cb bb eb sub npn13G2 nx=1 selft=0
XA40 ca ba ea sub npn13G2 nx=1 selft=0
XD10 sub sub sub sub npn13G2 nx=1 selft=0
XD11 sub sub sub sub npn13G2 nx=1 selft=0
XB41 cb bb eb sub npn13G2 nx=1 selft=0
XA41 ca ba ea sub npn13G2 nx=1 selft=0
XA42 ca ba ea sub npn13G2 nx=1 selft=0
XB42 cb bb eb sub npn13G2 nx=1 selft=0
XB43 cb bb eb sub npn13G2 nx=1 selft=0
XA43 ca ba ea sub npn13G2 nx=1 selft=0
XA44 ca ba ea sub npn13G2 nx=1 selft=0
XB44 cb bb eb sub npn13G2 nx=1 selft=0
XB45 cb bb eb sub npn13G2 nx=1 selft=0
XA45 ca ba ea sub npn13G2 nx=1 selft=0
XA46 ca ba ea sub npn13G2 nx=1 selft=0
XB46 cb bb eb sub npn13G2 nx=1 selft=0
XB47 cb bb eb sub npn13G2 nx=1 selft=0
XA47 ca ba ea sub npn13G2 nx=1 selft=0
XA48 ca ba ea sub npn13G2 nx=1 selft=0
XB48 cb bb eb sub npn13G2 nx=1 selft=0
XD12 sub sub sub sub npn13G2 nx=1 selft=0
XD13 sub sub sub sub npn13G2 nx=1 selft=0
XA49 ca ba ea sub npn13G2 nx=1 selft=0
XB49 cb bb eb sub npn13G2 nx=1 selft=0
XB50 cb bb eb sub npn13G2 nx=1 selft=0
XA50 ca ba ea sub npn13G2 nx=1 selft=0
XA51 ca ba ea sub npn13G2 nx=1 selft=0
XB51 cb bb eb sub npn13G2 nx=1 selft=0
XB52 cb bb eb sub npn13G2 nx=1 selft=0
XA52 ca ba ea sub npn13G2 nx=1 selft=0
XA53 ca ba ea sub npn13G2 nx=1 selft=0
XB53 cb bb eb sub npn13G2 nx=1 selft=0
XB54 cb bb eb sub npn13G2 nx=1 selft=0
XA54 ca ba ea sub npn13G2 nx=1 selft=0
XA55 ca ba ea sub npn13G2 nx=1 selft=0
XB55 cb bb eb sub npn13G2 nx=1 selft=0
XB56 cb bb eb sub npn13G2 nx=1 selft=0
XA56 ca ba ea sub npn13G2 nx=1 selft=0
XD14 sub sub sub sub npn13G2 nx=1 selft=0
XD15 sub sub sub sub npn13G2 nx=1 selft=0
XB57 cb bb eb sub npn13G2 nx=1 selft=0
XA57 ca ba ea sub npn13G2 nx=1 selft=0
XA58 ca ba ea sub npn13G2 nx=1 selft=0
XB58 cb bb eb sub npn13G2 nx=1 selft=0
XB59 cb bb eb sub npn13G2 nx=1 selft=0
XA59 ca ba ea sub npn13G2 nx=1 selft=0
XA60 ca ba ea sub npn13G2 nx=1 selft=0
XB60 cb bb eb sub npn13G2 nx=1 selft=0
XB61 cb bb eb sub npn13G2 nx=1 selft=0
XA61 ca ba ea sub npn13G2 nx=1 selft=0
XA62 ca ba ea sub npn13G2 nx=1 selft=0
XB62 cb bb eb sub npn13G2 nx=1 selft=0
XB63 cb bb eb sub npn13G2 nx=1 selft=0
XA63 ca ba ea sub npn13G2 nx=1 selft=0
XA64 ca ba ea sub npn13G2 nx=1 selft=0
XB64 cb bb eb sub npn13G2 nx=1 selft=0
XD16 sub sub sub sub npn13G2 nx=1 selft=0
XD17 sub sub sub sub npn13G2 nx=1 selft=0
XA65 ca ba ea sub npn13G2 nx=1 selft=0
XB65 cb bb eb sub npn13G2 nx=1 selft=0
XB66 cb bb eb sub npn13G2 nx=1 selft=0
XA66 ca ba ea sub npn13G2 nx=1 selft=0
XA67 ca ba ea sub npn13G2 nx=1 selft=0
XB67 cb bb eb sub npn13G2 nx=1 selft=0
XB68 cb bb eb sub npn13G2 nx=1 selft=0
XA68 ca ba ea sub npn13G2 nx=1 selft=0
XA69 ca ba ea sub npn13G2 nx=1 selft=0
XB69 cb bb eb sub npn13G2 nx=1 selft=0
XB70 cb bb eb sub npn13G2 nx=1 selft=0
XA70 ca ba ea sub npn13G2 nx=1 selft=0
XA71 ca ba ea sub npn13G2 nx=1 selft=0
XB71 cb bb eb sub npn13G2 nx=1 selft=0
XB72 cb bb eb sub npn13G2 nx=1 selft=0
XA72 ca ba ea sub npn13G2 nx=1 selft=0
XD18 sub sub sub sub npn13G2 nx=1 selft=0
XD19 sub sub sub sub npn13G2 nx=1 selft=0
XB73 cb bb eb sub npn13G2 nx=1 selft=0
XA73 ca ba ea sub npn13G2 nx=1 selft=0
XA74 ca ba ea sub npn13G2 nx=1 selft=0
XB74 cb bb eb sub npn13G2 nx=1 selft=0
XB75 cb bb eb sub npn13G2 nx=1 selft=0
XA75 ca ba ea sub npn13G2 nx=1 selft=0
XA76 ca ba ea sub npn13G2 nx=1 selft=0
XB76 cb bb eb sub npn13G2 nx=1 selft=0
XB77 cb bb eb sub npn13G2 nx=1 selft=0
XA77 ca ba ea sub npn13G2 nx=1 selft=0
XA78 ca ba ea sub npn13G2 nx=1 selft=0
XB78 cb bb eb sub npn13G2 nx=1 selft=0
XB79 cb bb eb sub npn13G2 nx=1 selft=0
XA79 ca ba ea sub npn13G2 nx=1 selft=0
XA80 ca ba ea sub npn13G2 nx=1 selft=0
XB80 cb bb eb sub npn13G2 nx=1 selft=0
XD20 sub sub sub sub npn13G2 nx=1 selft=0
.ends wur_pair

.subckt wur_rb a1 a2 b1 b2 sub
XA1 a1 a_1 sub rhigh w=0.5u l=21.25u b=0
XA2 a_1 a_2 sub rhigh w=0.5u l=21.25u b=0
XA3 a_2 a_3 sub rhigh w=0.5u l=21.25u b=0
XA4 a_3 a_4 sub rhigh w=0.5u l=21.25u b=0
XA5 a_4 a_5 sub rhigh w=0.5u l=21.25u b=0
XA6 a_5 a_6 sub rhigh w=0.5u l=21.25u b=0
XA7 a_6 a_7 sub rhigh w=0.5u l=21.25u b=0
XA8 a_7 a_8 sub rhigh w=0.5u l=21.25u b=0
XA9 a_8 a_9 sub rhigh w=0.5u l=21.25u b=0
XA10 a_9 a_10 sub rhigh w=0.5u l=21.25u b=0
XA11 a_10 a_11 sub rhigh w=0.5u l=21.25u b=0
XA12 a_11 a_12 sub rhigh w=0.5u l=21.25u b=0
XA13 a_12 a_13 sub rhigh w=0.5u l=21.25u b=0
XA14 a_13 a_14 sub rhigh w=0.5u l=21.25u b=0
XA15 a_14 a_15 sub rhigh w=0.5u l=21.25u b=0
XA16 a_15 a2 sub rhigh w=0.5u l=21.25u b=0
XB1 b1 b_1 sub rhigh w=0.5u l=21.25u b=0
XB2 b_1 b_2 sub rhigh w=0.5u l=21.25u b=0
XB3 b_2 b_3 sub rhigh w=0.5u l=21.25u b=0
XB4 b_3 b_4 sub rhigh w=0.5u l=21.25u b=0
XB5 b_4 b_5 sub rhigh w=0.5u l=21.25u b=0
XB6 b_5 b_6 sub rhigh w=0.5u l=21.25u b=0
XB7 b_6 b_7 sub rhigh w=0.5u l=21.25u b=0
XB8 b_7 b_8 sub rhigh w=0.5u l=21.25u b=0
XB9 b_8 b_9 sub rhigh w=0.5u l=21.25u b=0
XB10 b_9 b_10 sub rhigh w=0.5u l=21.25u b=0
XB11 b_10 b_11 sub rhigh w=0.5u l=21.25u b=0
XB12 b_11 b_12 sub rhigh w=0.5u l=21.25u b=0
XB13 b_12 b_13 sub rhigh w=0.5u l=21.25u b=0
XB14 b_13 b_14 sub rhigh w=0.5u l=21.25u b=0
XB15 b_14 b_15 sub rhigh w=0.5u l=21.25u b=0
XB16 b_15 b2 sub rhigh w=0.5u l=21.25u b=0
XD1 sub sub sub rhigh w=0.5u l=21.25u b=0
XD2 sub sub sub rhigh w=0.5u l=21.25u b=0
XD3 sub sub sub rhigh w=0.5u l=21.25u b=0
XD4 sub sub sub rhigh w=0.5u l=21.25u b=0
.ends wur_rb

.subckt wur_mirror d0 d1 g s b
XD1 s s s b sg13_lv_pmos w=8u l=4u ng=1
XA1 d0 g s b sg13_lv_pmos w=8u l=4u ng=1
XB1 d1 g s b sg13_lv_pmos w=8u l=4u ng=1
XA2 d0 g s b sg13_lv_pmos w=8u l=4u ng=1
XB2 d1 g s b sg13_lv_pmos w=8u l=4u ng=1
XA3 d0 g s b sg13_lv_pmos w=8u l=4u ng=1
XB3 d1 g s b sg13_lv_pmos w=8u l=4u ng=1
XB4 d1 g s b sg13_lv_pmos w=8u l=4u ng=1
XA4 d0 g s b sg13_lv_pmos w=8u l=4u ng=1
XB5 d1 g s b sg13_lv_pmos w=8u l=4u ng=1
XB6 d1 g s b sg13_lv_pmos w=8u l=4u ng=1
XA5 d0 g s b sg13_lv_pmos w=8u l=4u ng=1
XB7 d1 g s b sg13_lv_pmos w=8u l=4u ng=1
XA6 d0 g s b sg13_lv_pmos w=8u l=4u ng=1
XB8 d1 g s b sg13_lv_pmos w=8u l=4u ng=1
XA7 d0 g s b sg13_lv_pmos w=8u l=4u ng=1
XD2 s s s b sg13_lv_pmos w=8u l=4u ng=1
.ends wur_mirror

.subckt wur_rref a1 a2 b1 b2 sub
XA1 a1 a_1 sub rhigh w=0.5u l=49.25u b=0
XA2 a_1 a_2 sub rhigh w=0.5u l=49.25u b=0
XA3 a_2 a_3 sub rhigh w=0.5u l=49.25u b=0
XA4 a_3 a_4 sub rhigh w=0.5u l=49.25u b=0
XA5 a_4 a_5 sub rhigh w=0.5u l=49.25u b=0
XA6 a_5 a_6 sub rhigh w=0.5u l=49.25u b=0
XA7 a_6 a_7 sub rhigh w=0.5u l=49.25u b=0
XA8 a_7 a_8 sub rhigh w=0.5u l=49.25u b=0
XA9 a_8 a_9 sub rhigh w=0.5u l=49.25u b=0
XA10 a_9 a_10 sub rhigh w=0.5u l=49.25u b=0
XA11 a_10 a_11 sub rhigh w=0.5u l=49.25u b=0
XA12 a_11 a_12 sub rhigh w=0.5u l=49.25u b=0
XA13 a_12 a_13 sub rhigh w=0.5u l=49.25u b=0
XA14 a_13 a_14 sub rhigh w=0.5u l=49.25u b=0
XA15 a_14 a_15 sub rhigh w=0.5u l=49.25u b=0
XA16 a_15 a2 sub rhigh w=0.5u l=49.25u b=0
XB1 b1 b_1 sub rhigh w=0.5u l=49.25u b=0
XB2 b_1 b_2 sub rhigh w=0.5u l=49.25u b=0
XB3 b_2 b_3 sub rhigh w=0.5u l=49.25u b=0
XB4 b_3 b_4 sub rhigh w=0.5u l=49.25u b=0
XB5 b_4 b_5 sub rhigh w=0.5u l=49.25u b=0
XB6 b_5 b_6 sub rhigh w=0.5u l=49.25u b=0
XB7 b_6 b_7 sub rhigh w=0.5u l=49.25u b=0
XB8 b_7 b_8 sub rhigh w=0.5u l=49.25u b=0
XB9 b_8 b_9 sub rhigh w=0.5u l=49.25u b=0
XB10 b_9 b_10 sub rhigh w=0.5u l=49.25u b=0
XB11 b_10 b_11 sub rhigh w=0.5u l=49.25u b=0
XB12 b_11 b_12 sub rhigh w=0.5u l=49.25u b=0
XB13 b_12 b_13 sub rhigh w=0.5u l=49.25u b=0
XB14 b_13 b_14 sub rhigh w=0.5u l=49.25u b=0
XB15 b_14 b_15 sub rhigh w=0.5u l=49.25u b=0
XB16 b_15 b2 sub rhigh w=0.5u l=49.25u b=0
XD1 sub sub sub rhigh w=0.5u l=49.25u b=0
XD2 sub sub sub rhigh w=0.5u l=49.25u b=0
XD3 sub sub sub rhigh w=0.5u l=49.25u b=0
XD4 sub sub sub rhigh w=0.5u l=49.25u b=0
.ends wur_rref

.subckt wur rf out br vdd vss
Xcc1 rf bd cap_cmim w=12.9u l=12.9u
Xcc2 rf bd cap_cmim w=12.9u l=12.9u
Xcc3 rf bd cap_cmim w=12.9u l=12.9u
Xcc4 rf bd cap_cmim w=12.9u l=12.9u
Xcc5 rf bd cap_cmim w=12.9u l=12.9u
Xcc6 rf bd cap_cmim w=12.9u l=12.9u
Xcc7 rf bd cap_cmim w=12.9u l=12.9u
Xcc8 rf bd cap_cmim w=12.9u l=12.9u
Xcc9 rf bd cap_cmim w=12.9u l=12.9u
Xcc10 rf bd cap_cmim w=12.9u l=12.9u
Xcc11 rf bd cap_cmim w=12.9u l=12.9u
Xcc12 rf bd cap_cmim w=12.9u l=12.9u
Xcc13 rf bd cap_cmim w=12.9u l=12.9u
Xcc14 rf bd cap_cmim w=12.9u l=12.9u
Xcc15 rf bd cap_cmim w=12.9u l=12.9u
Xcc16 rf bd cap_cmim w=12.9u l=12.9u
Xpair cxd bd e cxr br e vss wur_pair
Xrb vb bd vb br vss wur_rb
Xccr1 br vss cap_cmim w=12.9u l=12.9u
Xccr2 br vss cap_cmim w=12.9u l=12.9u
Xccr3 br vss cap_cmim w=12.9u l=12.9u
Xccr4 br vss cap_cmim w=12.9u l=12.9u
Xccr5 br vss cap_cmim w=12.9u l=12.9u
Xccr6 br vss cap_cmim w=12.9u l=12.9u
Xccr7 br vss cap_cmim w=12.9u l=12.9u
Xccr8 br vss cap_cmim w=12.9u l=12.9u
Xccr9 br vss cap_cmim w=12.9u l=12.9u
Xccr10 br vss cap_cmim w=12.9u l=12.9u
Xccr11 br vss cap_cmim w=12.9u l=12.9u
Xccr12 br vss cap_cmim w=12.9u l=12.9u
Xccr13 br vss cap_cmim w=12.9u l=12.9u
Xccr14 br vss cap_cmim w=12.9u l=12.9u
Xccr15 br vss cap_cmim w=12.9u l=12.9u
Xccr16 br vss cap_cmim w=12.9u l=12.9u
Xmt1 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xmt2 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xmt3 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xmt4 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xmt5 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xmt6 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xmt7 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xmt8 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xcf e vss cap_cmim w=73u l=73u
Xmcd cd vcas cxd vss sg13_lv_nmos w=2u l=1u ng=1
Xmcr cr vcas cxr vss sg13_lv_nmos w=2u l=1u ng=1
Xcxd cxd vss cap_cmim w=40u l=40u
Xcxr cxr vss cap_cmim w=40u l=40u
Xcvb vss vb vss vss sg13_lv_nmos w=10u l=10u ng=1
Xrcas1 vb vcas1 vss rhigh w=0.5u l=100u b=0
Xrcas2 vcas1 vcas2 vss rhigh w=0.5u l=100u b=0
Xrcas3 vcas2 vcas vss rhigh w=0.5u l=100u b=0
Xccas vss vcas vss vss sg13_lv_nmos w=10u l=10u ng=1
Xmirror cr cd cr vdd vdd wur_mirror
Xmcl2 cl1 cd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xmcl1 cd cd cl1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xm6 g cd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xm7a g n m7 vss sg13_lv_nmos w=0.15u l=8u ng=1
Xm7b m7 n vss vss sg13_lv_nmos w=0.15u l=8u ng=1
Xmi1p gb g vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xmi1n gb g vss vss sg13_lv_nmos w=0.15u l=1u ng=1
Xmi2p out gb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
Xmi2n out gb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
Xmk su p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
Xmlk su vss vss vss sg13_lv_nmos w=1u l=1u ng=1
Xms n su vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xm3 n p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
Xm4 p p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
Xm1 n n vss vss sg13_lv_nmos w=2u l=8u ng=1
Xm2a p n rs vss sg13_lv_nmos w=2u l=8u ng=1
Xm2b p n rs vss sg13_lv_nmos w=2u l=8u ng=1
Xm2c p n rs vss sg13_lv_nmos w=2u l=8u ng=1
Xm2d p n rs vss sg13_lv_nmos w=2u l=8u ng=1
Xrref rs vss qe vss vss wur_rref
Xmb1 vb p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
Xmb2 vb p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
Xqb vb vb qe vss npn13G2 nx=1 selft=0
Xcsu vss su vss vss sg13_lv_nmos w=2u l=2u ng=1
.ends wur
