* Resistor unit of R2, Rz, Ra5 and the common return
.subckt current_core_runit a b vssa
XR1 a b vssa rhigh w=0.5u l=40u
.ends current_core_runit

* Block of R1 and Ra: two units in series, twice in parallel, one unit's resistance at four times
* the area, because nothing rotates these and one unit alone spread the reading by 2 C
.subckt current_core_rquad a b vssa
XR1 a m1 vssa rhigh w=0.5u l=40u
XR2 m1 b vssa rhigh w=0.5u l=40u
XR3 a m2 vssa rhigh w=0.5u l=40u
XR4 m2 b vssa rhigh w=0.5u l=40u
.ends current_core_rquad

* Trim LSB segment, three eighths of a unit
.subckt current_core_rtrim a b vssa
XR1 a b vssa rhigh w=0.5u l=15u
.ends current_core_rtrim

* Copy device: four 4/10 sg13_lv_pmos in series
.subckt current_core_pstack d g s
XM1 s g a1 s sg13_lv_pmos w=4u l=10u
XM2 a1 g a2 s sg13_lv_pmos w=4u l=10u
XM3 a2 g a3 s sg13_lv_pmos w=4u l=10u
XM4 a3 g d s sg13_lv_pmos w=4u l=10u
.ends current_core_pstack

* Loop mirror device: two 2/10 sg13_lv_pmos in series, small to keep n1 and n2 fast
.subckt current_core_pshort d g s
XM1 s g a1 s sg13_lv_pmos w=2u l=10u
XM2 a1 g d s sg13_lv_pmos w=2u l=10u
.ends current_core_pshort

* LOGIC
* Minimum devices: the sel lines change nine times a conversion, and the trim and en lines less.
.subckt current_core_inv vdda vssa in out
XMP out in vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMN out in vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_inv

* Slow inverter of the role hold
.subckt current_core_slow vdda vssa in out
XMP out in vdda vdda sg13_lv_pmos w=0.15u l=4u
XMN out in vssa vssa sg13_lv_nmos w=0.15u l=4u
.ends current_core_slow

.subckt current_core_nor vdda vssa a b out
XMPa mid a vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMPb out b mid vdda sg13_lv_pmos w=0.6u l=0.13u
XMNa out a vssa vssa sg13_lv_nmos w=0.15u l=0.13u
XMNb out b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_nor

.subckt current_core_nor3 vdda vssa a b c out
XMPa mid1 a vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMPb mid2 b mid1 vdda sg13_lv_pmos w=0.3u l=0.13u
XMPc out c mid2 vdda sg13_lv_pmos w=0.3u l=0.13u
XMNa out a vssa vssa sg13_lv_nmos w=0.15u l=0.13u
XMNb out b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
XMNc out c vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_nor3

.subckt current_core_nand3 vdda vssa a b c out
XMPa out a vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMPb out b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMPc out c vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMNa out a mid1 vssa sg13_lv_nmos w=0.15u l=0.13u
XMNb mid1 b mid2 vssa sg13_lv_nmos w=0.15u l=0.13u
XMNc mid2 c vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_nand3

.subckt current_core_nand vdda vssa a b out
XMPa out a vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMPb out b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMNa out a mid vssa sg13_lv_nmos w=0.15u l=0.13u
XMNb mid b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_nand

* Cascode gate driver: vcasn when on_b is low, vssa when it is high
.subckt current_core_casdrv vcasn vssa on_b gate
XMP gate on_b vcasn vcasn sg13_lv_pmos w=0.3u l=0.13u
XMN gate on_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_casdrv

* Two devices of one gate that trade drains with chop: a to out0 and b to out1 while chop is low
.subckt current_core_chop vdda chop chop_b a b out0 out1
XMa0 a chop out0 vdda sg13_lv_pmos w=1u l=0.13u        $ pc sits near 0.5 V at tt: 0.3u dropped 34 mV
XMa1 a chop_b out1 vdda sg13_lv_pmos w=1u l=0.13u
XMb0 b chop_b out0 vdda sg13_lv_pmos w=1u l=0.13u
XMb1 b chop out1 vdda sg13_lv_pmos w=1u l=0.13u
.ends current_core_chop

* One group of eight units. It is Q1 while its own sel line is high, the replica while the line
* of the group before it is high, and Q2 otherwise. Each role is held until the delayed sel lines
* agree, so a group leaving a role makes its new connection before it breaks the old one.
.subckt current_core_group vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel sel_prev late late_prev c e

* Repeated unit instances, because the kit draws IS mismatch per instance. selft=0: self-heating
* is negligible at 12.5 nA a unit and stalls the solver near zero current.
XQ1 c vb e vssa npn13G2 Nx=1 selft=0
XQ2 c vb e vssa npn13G2 Nx=1 selft=0
XQ3 c vb e vssa npn13G2 Nx=1 selft=0
XQ4 c vb e vssa npn13G2 Nx=1 selft=0
XQ5 c vb e vssa npn13G2 Nx=1 selft=0
XQ6 c vb e vssa npn13G2 Nx=1 selft=0
XQ7 c vb e vssa npn13G2 Nx=1 selft=0
XQ8 c vb e vssa npn13G2 Nx=1 selft=0

* ROLE LOGIC
XNq1 vdda vssa sel late q1_b current_core_nor
XIq1 vdda vssa q1_b q1 current_core_inv
XNrep vdda vssa sel_prev late_prev rep_b current_core_nor
XIrep vdda vssa rep_b rep current_core_inv
XNnow vdda vssa sel sel_prev q2_now current_core_nor
XNlate vdda vssa late late_prev q2_late current_core_nor
XNq2 vdda vssa q2_now q2_late q2_b current_core_nor
XIq2 vdda vssa q2_b q2 current_core_inv

* COLLECTOR CASCODES
* The collectors sit a little under VB whatever the supply. Without cascodes the 64 Q2 collectors
* on n2 leaked more with supply than the eight of Q1, and P rose 0.2% from 1.14 to 1.32 V.
XMC1 n1 g1 c vssa sg13_lv_nmos w=1u l=1u          $ 25 x the density of XMNcd, 0.15 V under VB
XMC2 n2 g2 c vssa sg13_lv_nmos w=1u l=1u
XMC4 n1b g4 c vssa sg13_lv_nmos w=1u l=1u
XD1 vcasn vssa q1_b g1 current_core_casdrv
XD2 vcasn vssa q2_b g2 current_core_casdrv
XD4 vcasn vssa rep_b g4 current_core_casdrv

* EMITTER SWITCHES
* 0.3/0.13 is a few kohm on against Ra's 0.5 Mohm, and an open switch sits at least 60 mV above its
* gate, since every emitter node returns through ecom
XME1 e q1 e1 vssa sg13_lv_nmos w=0.3u l=0.13u
XME2 e q2 e2 vssa sg13_lv_nmos w=0.3u l=0.13u
XME4 e rep e4 vssa sg13_lv_nmos w=0.3u l=0.13u
.ends current_core_group

.subckt current_core vdda vssa en trim3 trim2 trim1 trim0 ip_int ip_sum ic_sum ic_ota
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 chop
XIen vdda vssa en en_b current_core_inv
XIchop vdda vssa chop chop_b current_core_inv
Xpair vdda vssa en en_b chop chop_b sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vb n1 n2 n1b vcasn e1 e2 e4 ecom
+ gc9 gc8 gc7 gc6 gc5 gc4 gc3 gc2 gc1 gc0
+ ge9 ge8 ge7 ge6 ge5 ge4 ge3 ge2 ge1 ge0 current_core_pair
Xbias vdda vssa en en_b chop chop_b trim3 trim2 trim1 trim0
+ vb n2 n1b vcasn ecom cz ip_int ip_sum ic_sum ic_ota current_core_bias
.ends current_core

* The core_loop testbench breaks the loop at n2 between these two halves. The pair drives n2 and
* every gate and capacitor on n2 is in the bias half, so every path of the loop crosses once.
* The groups' collectors and emitters are ports for the testbench's wiring loads.
.subckt current_core_pair vdda vssa en en_b chop chop_b sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vb n1 n2 n1b vcasn e1 e2 e4 ecom
+ gc9 gc8 gc7 gc6 gc5 gc4 gc3 gc2 gc1 gc0
+ ge9 ge8 ge7 ge6 ge5 ge4 ge3 ge2 ge1 ge0

* ALL LINES LOW
* With no sel line high, as at power-up before the control loads state 0, no group was Q1: VB rose
* to 1.02 V and the core drew 2.1 uA at slow_cold. Group 0 then takes the Q1 role, and group 1 the
* replica, as in state 0.
XNa vdda vssa sel1 sel2 sel3 none_a current_core_nor3
XNb vdda vssa sel4 sel5 sel6 none_b current_core_nor3
XNc vdda vssa sel7 sel8 sel9 none_c current_core_nor3
XAn vdda vssa none_a none_b none_c some current_core_nand3
XI0 vdda vssa sel0 sel0_n current_core_inv
XA0 vdda vssa sel0_n some state0 current_core_nand

* ROLE HOLD
* The control moves the roles nine times a conversion, about every 820 cycles. The core loop
* settles within about 80 us of a step: stepped every 100 us, each state reads its DC mu to 5 ppm
* over its last 20 us, and the mean over whole states lies 300 ppm off (rotation_states, tt), so at
* 820 us a state the steps cost about 40 ppm (0.03 C). Stepped every cycle, no state would settle.
XHa0 vdda vssa state0 sel0_b current_core_slow
XHb0 vdda vssa sel0_b late0 current_core_slow
XHa1 vdda vssa sel1 sel1_b current_core_slow
XHb1 vdda vssa sel1_b late1 current_core_slow
XHa2 vdda vssa sel2 sel2_b current_core_slow
XHb2 vdda vssa sel2_b late2 current_core_slow
XHa3 vdda vssa sel3 sel3_b current_core_slow
XHb3 vdda vssa sel3_b late3 current_core_slow
XHa4 vdda vssa sel4 sel4_b current_core_slow
XHb4 vdda vssa sel4_b late4 current_core_slow
XHa5 vdda vssa sel5 sel5_b current_core_slow
XHb5 vdda vssa sel5_b late5 current_core_slow
XHa6 vdda vssa sel6 sel6_b current_core_slow
XHb6 vdda vssa sel6_b late6 current_core_slow
XHa7 vdda vssa sel7 sel7_b current_core_slow
XHb7 vdda vssa sel7_b late7 current_core_slow
XHa8 vdda vssa sel8 sel8_b current_core_slow
XHb8 vdda vssa sel8_b late8 current_core_slow
XHa9 vdda vssa sel9 sel9_b current_core_slow
XHb9 vdda vssa sel9_b late9 current_core_slow

* NPN GROUPS
* The drawn array rings them with 46 dummy units tied to vssa, which LVS and the project's
* extraction drop (layout/extracted.py).
XG0 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 state0 sel9 late0 late9 gc0 ge0 current_core_group
XG1 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel1 state0 late1 late0 gc1 ge1 current_core_group
XG2 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel2 sel1 late2 late1 gc2 ge2 current_core_group
XG3 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel3 sel2 late3 late2 gc3 ge3 current_core_group
XG4 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel4 sel3 late4 late3 gc4 ge4 current_core_group
XG5 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel5 sel4 late5 late4 gc5 ge5 current_core_group
XG6 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel6 sel5 late6 late5 gc6 ge6 current_core_group
XG7 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel7 sel6 late7 late6 gc7 ge7 current_core_group
XG8 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel8 sel7 late8 late7 gc8 ge8 current_core_group
XG9 vdda vssa vcasn vb n1 n2 n1b e1 e2 e4 sel9 sel8 late9 late8 gc9 ge9 current_core_group

* EMITTER RESISTORS
* R1: dVBE = 56 mV at 37 C across four blocks gives P = 112 nA at tt
XR1_1 e2 r1_1 vssa current_core_rquad
XR1_2 r1_1 r1_2 vssa current_core_rquad
XR1_3 r1_2 r1_3 vssa current_core_rquad
XR1_4 r1_3 e2a vssa current_core_rquad
* Equal Ra under both roles leaves dVBE on R1 alone but cuts the pair's net transconductance into
* n2 (gm1 - gm2) fivefold, so a few pF compensate the loop and MP5's gm stays above it
XRa1_1 e1 ra1_1 vssa current_core_rquad
XRa1_2 ra1_1 ra1_2 vssa current_core_rquad
XRa1_3 ra1_2 ra1_3 vssa current_core_rquad
XRa1_4 ra1_3 ecom vssa current_core_rquad
XRa2_1 e2a ra2_1 vssa current_core_rquad
XRa2_2 ra2_1 ra2_2 vssa current_core_rquad
XRa2_3 ra2_2 ra2_3 vssa current_core_rquad
XRa2_4 ra2_3 ecom vssa current_core_rquad
XRa4_1 e4 ra4_1 vssa current_core_rquad
XRa4_2 ra4_1 ra4_2 vssa current_core_rquad
XRa4_3 ra4_2 ra4_3 vssa current_core_rquad
XRa4_4 ra4_3 ecom vssa current_core_rquad
* Common return: it lifts every emitter node, so an open emitter switch's gate sits under its source
XRcom ecom vssa vssa current_core_runit

* PTAT MIRROR
* chop swaps the diode and the output device
XMPa m1a n1 vdda current_core_pshort
XMPb m1b n1 vdda current_core_pshort
XSm vdda chop chop_b m1a m1b n1 n2 current_core_chop

* START-UP
* kick is released by current the pair conducts, a small copy of the mirror against the starved
* pull-up, and not by VB: released at VB of 0.1 V, the core took 2 to 9 ms to start after en rose.
XMPkd ka ka vdda vdda sg13_lv_pmos w=0.15u l=10u                 $ one diode: kick rises to 0.7 V at ss, 0 C
XMPk kick vb ka vdda sg13_lv_pmos w=0.15u l=10u
XMPkc1 kc1 n1 vdda vdda sg13_lv_pmos w=0.3u l=10u              $ P/7, far above the pull-up once running
XMPkc2 kd n1 kc1 vdda sg13_lv_pmos w=0.3u l=10u
XMNkd kd kd vssa vssa sg13_lv_nmos w=0.5u l=2u
XMNk kick kd vssa vssa sg13_lv_nmos w=0.5u l=2u
XMNkoff kick en_b vssa vssa sg13_lv_nmos w=0.3u l=0.5u
* Minimum length for the highest threshold, source on e2 so that the running core holds it
* at -0.1 V gate drive: a 0.3/1 switch to ground leaked 2.8 nA into n2 at ff, 70 C.
XMNs n2 kick e2 vssa sg13_lv_nmos w=0.15u l=0.13u

* POWER-DOWN
XMPen1 n1 en vdda vdda sg13_lv_pmos w=0.3u l=0.3u
XMPen2 n2 en vdda vdda sg13_lv_pmos w=0.3u l=0.3u
* Minimum length for the highest threshold, source on e1 for negative gate drive while running:
* a 0.3/0.3 switch to ground took 1.4 nA from VB at ff, 70 C, 2% of C.
XMNen vb en_b e1 vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_pair

.subckt current_core_bias vdda vssa en en_b chop chop_b trim3 trim2 trim1 trim0
+ vb n2 n1b vcasn ecom cz ip_int ip_sum ic_sum ic_ota

* CASCODE BIAS
* vcasn is one HBT diode plus one NMOS diode above ground, fed by a C copy so that it comes up
* with MP5 during start-up, before the pair conducts.
XMPcb1 vcasn_p n2 vdda vdda sg13_lv_pmos w=0.5u l=10u          $ C/4
XMPcb2 vcasn n2 vcasn_p vdda sg13_lv_pmos w=0.5u l=10u
XMNcd vcasn vcasn vcasn_q vssa sg13_lv_nmos w=5u l=1u
XQcd vcasn_q vcasn_q vssa vssa npn13G2 Nx=1 selft=0
* At every state step three cascode gates share charge with vcasn. Undecoupled, vcasn dipped 156 mV
* and VB 34 mV at slow_cold; the capacitor holds vcasn's dip to 5.4 mV at slow_cold and 4.9 mV at
* fast_hot, and VB's to 20 and 24 mV.
XCcas vcasn vssa cap_cmim w=30u l=30u

* VB DRIVER AND C COPY
* MP5 and the C copies stay uncascoded: their drains sit at fixed voltages, so a supply step moves
* every source-drain voltage alike and the copies keep C. chop swaps MP5 and the packet's C copy.
XMP5a m5a n2 vdda current_core_pshort
XMP5b m5b n2 vdda current_core_pshort
XS5 vdda chop chop_b m5a m5b vb ic_sum current_core_chop
XMCo ic_ota n2 vdda current_core_pshort

* COMPENSATION
* Miller capacitor: the loop's unity gain is (gm1 - gm2)/Cc, 6.6 to 15 kHz over the corners, under
* the n1 mirror pole and the split vb pole. The drawn wiring on the group emitters lags gm2 behind
* gm1, and the difference amplifies the lag: at 50 x 50 um the margin fell to 50 deg at fast_hot.
XCc n2 cz cap_cmim w=60u l=60u
* Nulling resistor between 1/gm5 and 1/(gm1 - gm2): it turns the Miller zero, which MP5's low gm
* puts near crossover, into a phase lead without lifting the loop gain above one at high frequency.
XRz_1 cz rz_1 vssa current_core_runit
XRz_2 rz_1 rz_2 vssa current_core_runit
XRz_3 rz_2 rz_3 vssa current_core_runit
XRz_4 rz_3 rz_4 vssa current_core_runit
XRz_5 rz_4 rz_5 vssa current_core_runit
XRz_6 rz_5 rz_6 vssa current_core_runit
XRz_7 rz_6 rz_7 vssa current_core_runit
XRz_8 rz_7 rz_8 vssa current_core_runit
XRz_9 rz_8 rz_9 vssa current_core_runit
XRz_10 rz_9 vb vssa current_core_runit

* R2 = 51 units plus trim code times one segment, code 8 nominal
XR2_1 vb r2_1 vssa current_core_runit
XR2_2 r2_1 r2_2 vssa current_core_runit
XR2_3 r2_2 r2_3 vssa current_core_runit
XR2_4 r2_3 r2_4 vssa current_core_runit
XR2_5 r2_4 r2_5 vssa current_core_runit
XR2_6 r2_5 r2_6 vssa current_core_runit
XR2_7 r2_6 r2_7 vssa current_core_runit
XR2_8 r2_7 r2_8 vssa current_core_runit
XR2_9 r2_8 r2_9 vssa current_core_runit
XR2_10 r2_9 r2_10 vssa current_core_runit
XR2_11 r2_10 r2_11 vssa current_core_runit
XR2_12 r2_11 r2_12 vssa current_core_runit
XR2_13 r2_12 r2_13 vssa current_core_runit
XR2_14 r2_13 r2_14 vssa current_core_runit
XR2_15 r2_14 r2_15 vssa current_core_runit
XR2_16 r2_15 r2_16 vssa current_core_runit
XR2_17 r2_16 r2_17 vssa current_core_runit
XR2_18 r2_17 r2_18 vssa current_core_runit
XR2_19 r2_18 r2_19 vssa current_core_runit
XR2_20 r2_19 r2_20 vssa current_core_runit
XR2_21 r2_20 r2_21 vssa current_core_runit
XR2_22 r2_21 r2_22 vssa current_core_runit
XR2_23 r2_22 r2_23 vssa current_core_runit
XR2_24 r2_23 r2_24 vssa current_core_runit
XR2_25 r2_24 r2_25 vssa current_core_runit
XR2_26 r2_25 r2_26 vssa current_core_runit
XR2_27 r2_26 r2_27 vssa current_core_runit
XR2_28 r2_27 r2_28 vssa current_core_runit
XR2_29 r2_28 r2_29 vssa current_core_runit
XR2_30 r2_29 r2_30 vssa current_core_runit
XR2_31 r2_30 r2_31 vssa current_core_runit
XR2_32 r2_31 r2_32 vssa current_core_runit
XR2_33 r2_32 r2_33 vssa current_core_runit
XR2_34 r2_33 r2_34 vssa current_core_runit
XR2_35 r2_34 r2_35 vssa current_core_runit
XR2_36 r2_35 r2_36 vssa current_core_runit
XR2_37 r2_36 r2_37 vssa current_core_runit
XR2_38 r2_37 r2_38 vssa current_core_runit
XR2_39 r2_38 r2_39 vssa current_core_runit
XR2_40 r2_39 r2_40 vssa current_core_runit
XR2_41 r2_40 r2_41 vssa current_core_runit
XR2_42 r2_41 r2_42 vssa current_core_runit
XR2_43 r2_42 r2_43 vssa current_core_runit
XR2_44 r2_43 r2_44 vssa current_core_runit
XR2_45 r2_44 r2_45 vssa current_core_runit
XR2_46 r2_45 r2_46 vssa current_core_runit
XR2_47 r2_46 r2_47 vssa current_core_runit
XR2_48 r2_47 r2_48 vssa current_core_runit
XR2_49 r2_48 r2_49 vssa current_core_runit
XR2_50 r2_49 r2_50 vssa current_core_runit
XR2_51 r2_50 t3 vssa current_core_runit

* CTAT TRIM
* Segments sit at the ground end so the switches see under 60 mV and full gate drive.
XRt3_1 t3 rt3_1 vssa current_core_rtrim
XRt3_2 rt3_1 rt3_2 vssa current_core_rtrim
XRt3_3 rt3_2 rt3_3 vssa current_core_rtrim
XRt3_4 rt3_3 rt3_4 vssa current_core_rtrim
XRt3_5 rt3_4 rt3_5 vssa current_core_rtrim
XRt3_6 rt3_5 rt3_6 vssa current_core_rtrim
XRt3_7 rt3_6 rt3_7 vssa current_core_rtrim
XRt3_8 rt3_7 t2 vssa current_core_rtrim
XRt2_1 t2 rt2_1 vssa current_core_rtrim
XRt2_2 rt2_1 rt2_2 vssa current_core_rtrim
XRt2_3 rt2_2 rt2_3 vssa current_core_rtrim
XRt2_4 rt2_3 t1 vssa current_core_rtrim
XRt1_1 t1 rt1_1 vssa current_core_rtrim
XRt1_2 rt1_1 t0 vssa current_core_rtrim
XRt0_1 t0 ecom vssa current_core_rtrim
* Wide switches: four closed in series stay under 0.05% of R2. Minimum length, because a 0.3u
* switch left open leaked 4 nA past its segments at ff, 70 C.
XMt3 t3 trim3_b t2 vssa sg13_lv_nmos w=4u l=0.13u
XMt2 t2 trim2_b t1 vssa sg13_lv_nmos w=4u l=0.13u
XMt1 t1 trim1_b t0 vssa sg13_lv_nmos w=4u l=0.13u
XMt0 t0 trim0_b ecom vssa sg13_lv_nmos w=4u l=0.13u
XIt3 vdda vssa trim3 trim3_b current_core_inv
XIt2 vdda vssa trim2 trim2_b current_core_inv
XIt1 vdda vssa trim1 trim1_b current_core_inv
XIt0 vdda vssa trim0 trim0_b current_core_inv

* P COPIES
* The replica group's eight units feed the diode, so the copies' gate capacitance stays out of the
* core loop; a fixed unit with its own return biases vcasp.
XQ5 vcasp vb e5 vssa npn13G2 Nx=1 selft=0
XRa5_1 e5 ra5_1 vssa current_core_runit
XRa5_2 ra5_1 ra5_2 vssa current_core_runit
XRa5_3 ra5_2 ra5_3 vssa current_core_runit
XRa5_4 ra5_3 ecom vssa current_core_runit
XMPbias vcasp vcasp vdda vdda sg13_lv_pmos w=0.5u l=60u             $ Q5 gives about 45 nA, 0.25 V across the copy stacks
XMPd xd n1b vdda current_core_pstack
XMPdc n1b vcasp xd vdda sg13_lv_pmos w=4u l=1u
* One 4/10 x 4 stack: gm/Id = 11.4 /V from .op at tt and 100 nA, sigma_VT = 2.2 mV*um/sqrt(160 um^2),
* sigma_I/I = sqrt((11.4 * 0.174 mV)^2 + 0.026%^2 + (4 nm/4 um/2)^2 + (2 nm/40 um)^2) = 0.21%
XMPi xi n1b vdda current_core_pstack
XMPic pa vcasp xi vdda sg13_lv_pmos w=4u l=1u
XMPs xs n1b vdda current_core_pstack
XMPsc pb vcasp xs vdda sg13_lv_pmos w=4u l=1u
* chop swaps the two P copies
XSp vdda chop chop_b pa pb ip_int ip_sum current_core_chop
.ends current_core_bias
