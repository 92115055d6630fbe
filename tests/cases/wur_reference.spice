* Expected devices and connections of the detector block wur
* wur_pair, wur_mirror, wur_rb and wur_rref are the primitive subcircuits of levelwake/blocks/wur.py
.subckt wur rf out br vdd vss
* detector pair: A is the driven side, B the replica; emitters joined at e
xpair cxd bd e cxr br e vss wur_pair
* matched cascodes, gates on the filtered bias vcas
xmcd cd vcas cxd vss sg13_lv_nmos w=2u l=1u ng=1
xmcr cr vcas cxr vss sg13_lv_nmos w=2u l=1u ng=1
* collector filter capacitors
xcxd cxd vss cap_cmim w=25u l=64u
xcxr cxr vss cap_cmim w=25u l=64u
* PMOS mirror 7:8, diode on cr, output on cd
xmirror cr cd cr vdd vdd wur_mirror
* tail: eight units mirrored from the reference
xmt1 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
xmt2 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
xmt3 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
xmt4 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
xmt5 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
xmt6 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
xmt7 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
xmt8 e n vss vss sg13_lv_nmos w=2u l=8u ng=1
* emitter filter Cf, 8 pF of MIM
xcf e vss cap_cmim w=73u l=73u
* coupling capacitors Cc (rf to bd) and Cc' (br to vss), 16 units of 12.9 um each
xcc1 rf bd cap_cmim w=12.9u l=12.9u
xcc2 rf bd cap_cmim w=12.9u l=12.9u
xcc3 rf bd cap_cmim w=12.9u l=12.9u
xcc4 rf bd cap_cmim w=12.9u l=12.9u
xcc5 rf bd cap_cmim w=12.9u l=12.9u
xcc6 rf bd cap_cmim w=12.9u l=12.9u
xcc7 rf bd cap_cmim w=12.9u l=12.9u
xcc8 rf bd cap_cmim w=12.9u l=12.9u
xcc9 rf bd cap_cmim w=12.9u l=12.9u
xcc10 rf bd cap_cmim w=12.9u l=12.9u
xcc11 rf bd cap_cmim w=12.9u l=12.9u
xcc12 rf bd cap_cmim w=12.9u l=12.9u
xcc13 rf bd cap_cmim w=12.9u l=12.9u
xcc14 rf bd cap_cmim w=12.9u l=12.9u
xcc15 rf bd cap_cmim w=12.9u l=12.9u
xcc16 rf bd cap_cmim w=12.9u l=12.9u
xccr1 br vss cap_cmim w=12.9u l=12.9u
xccr2 br vss cap_cmim w=12.9u l=12.9u
xccr3 br vss cap_cmim w=12.9u l=12.9u
xccr4 br vss cap_cmim w=12.9u l=12.9u
xccr5 br vss cap_cmim w=12.9u l=12.9u
xccr6 br vss cap_cmim w=12.9u l=12.9u
xccr7 br vss cap_cmim w=12.9u l=12.9u
xccr8 br vss cap_cmim w=12.9u l=12.9u
xccr9 br vss cap_cmim w=12.9u l=12.9u
xccr10 br vss cap_cmim w=12.9u l=12.9u
xccr11 br vss cap_cmim w=12.9u l=12.9u
xccr12 br vss cap_cmim w=12.9u l=12.9u
xccr13 br vss cap_cmim w=12.9u l=12.9u
xccr14 br vss cap_cmim w=12.9u l=12.9u
xccr15 br vss cap_cmim w=12.9u l=12.9u
xccr16 br vss cap_cmim w=12.9u l=12.9u
* base resistors Rb, 1 Mohm each (A: vb to bd, B: vb to br)
xrb vb bd vb br vss wur_rb
* base bias decoupling, and the cascode bias filter
xcvb vss vb vss vss sg13_lv_nmos w=10u l=10u ng=1
xrcas1 vb vcas1 vss rhigh w=0.5u l=100u b=0
xrcas2 vcas1 vcas2 vss rhigh w=0.5u l=100u b=0
xrcas3 vcas2 vcas vss rhigh w=0.5u l=100u b=0
xccas vss vcas vss vss sg13_lv_nmos w=10u l=10u ng=1
* self-biased reference: NMOS 1:4 with Rref in the source of the wide side, PMOS 1:1 on top
xm1 n n vss vss sg13_lv_nmos w=2u l=8u ng=1
xm2a p n rs vss sg13_lv_nmos w=2u l=8u ng=1
xm2b p n rs vss sg13_lv_nmos w=2u l=8u ng=1
xm2c p n rs vss sg13_lv_nmos w=2u l=8u ng=1
xm2d p n rs vss sg13_lv_nmos w=2u l=8u ng=1
xm3 n p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xm4 p p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
* Rref (A: rs to vss) and R2 (B: qe to vss), matched
xrref rs vss qe vss vss wur_rref
* start-up: while the reference is dead, the off current of the leaker xmlk (gate on vss) is larger
* than that of xmk, so su sits low and xms injects into n; once the reference runs, xmk carries its
* current and pulls su to vdd. xcsu holds su low while the supply ramps.
xms n su vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xmk su p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xmlk su vss vss vss sg13_lv_nmos w=1u l=1u ng=1
xcsu vss su vss vss sg13_lv_nmos w=2u l=2u ng=1
* base bias generator: two reference copies into Qb and R2
xmb1 vb p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xmb2 vb p vdd vdd sg13_lv_pmos w=2u l=8u ng=1
* xqb without self-heating, like the units of wur_pair: at 40 nA it heats by well under 1 mK, and a
* thermal node went to NaN in some offset runs, which then stopped on a step too small
xqb vb vb qe vss npn13G2 Nx=1 selft=0
* clamp on cd: a long PMOS diode that keeps the cascode in saturation with the signal present
xmcl1 cd cd cl1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xmcl2 cl1 cd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
* gain stage: M6 against the sink M7
xm6 g cd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm7a g n m7 vss sg13_lv_nmos w=0.15u l=1.2u ng=1
xm7b m7 n vss vss sg13_lv_nmos w=0.15u l=1.2u ng=1
* a small MIM on g, so that g slews over several time steps when cd crosses; with no capacitor
* on g some mismatch samples of the offset bench stopped on a step too small (benches/study/wur_pair_stop.py)
xcg g vss cap_cmim w=2u l=2u
* two inverters to out; the first pulls gb down through the limiter xmgf1, xmgf2 (two units from n)
* into the MIM cgb, so that g must stay high for several carrier periods before out rises, while gb
* rises at once when g falls: the chatter of g at rising edges does not reach out
xmi1p gb g vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xmi1n gb g sf vss sg13_lv_nmos w=0.15u l=1u ng=1
xmi2p out gb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xmi2n out gb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmgf1 sf n vss vss sg13_lv_nmos w=2u l=8u ng=1
xmgf2 sf n vss vss sg13_lv_nmos w=2u l=8u ng=1
xcgb gb vss cap_cmim w=10u l=40u
* about 20 fF of MIM on out: with it the offset bench at a 5 us step stopped 1 of 240 scratch runs,
* against 2 without it (doc/design_review.rst, finding 14)
xcout out vss cap_cmim w=3.7u l=3.7u
.ends wur
