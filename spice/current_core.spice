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

* Resistor unit of R1, Ra, R2 and Rz
.subckt current_core_runit a b vssa
XR1 a b vssa rhigh w=0.5u l=40u
.ends current_core_runit

* Trim LSB segment, three eighths of a unit: about 1.2 C a step, so that half a step and the
* curvature left after trim stay inside 1.5 C
.subckt current_core_rtrim a b vssa
XR1 a b vssa rhigh w=0.5u l=15u
.ends current_core_rtrim

.subckt current_core_inv vdda vssa in out
XMP out in vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMN out in vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends current_core_inv

.subckt current_core vdda vssa en trim3 trim2 trim1 trim0 ip_int ip_sum ic_sum ic_ota
XIen vdda vssa en en_b current_core_inv
Xpair vdda vssa en en_b vb n1 n2 vcasn e1 e2 c1 c2 current_core_pair
Xbias vdda vssa en_b trim3 trim2 trim1 trim0 vb n2 vcasn cz ip_int ip_sum ic_sum ic_ota current_core_bias
.ends current_core

* The core_loop testbench breaks the loop at n2 between these two halves, where every path of
* the loop, the Miller capacitor's too, crosses once.
.subckt current_core_pair vdda vssa en en_b vb n1 n2 vcasn e1 e2 c1 c2

* PTAT PAIR
* Q1 and Q2 are repeated unit instances because the kit draws IS mismatch per instance.
* selft=0: self-heating is negligible at 12.5 nA a unit and stalls the solver near zero current.
XQ1_1 c1 vb e1 vssa npn13G2 Nx=1 selft=0
XQ1_2 c1 vb e1 vssa npn13G2 Nx=1 selft=0
XQ1_3 c1 vb e1 vssa npn13G2 Nx=1 selft=0
XQ1_4 c1 vb e1 vssa npn13G2 Nx=1 selft=0
XQ1_5 c1 vb e1 vssa npn13G2 Nx=1 selft=0
XQ1_6 c1 vb e1 vssa npn13G2 Nx=1 selft=0
XQ1_7 c1 vb e1 vssa npn13G2 Nx=1 selft=0
XQ1_8 c1 vb e1 vssa npn13G2 Nx=1 selft=0

XQ2_1 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_2 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_3 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_4 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_5 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_6 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_7 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_8 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_9 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_10 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_11 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_12 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_13 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_14 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_15 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_16 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_17 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_18 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_19 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_20 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_21 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_22 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_23 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_24 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_25 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_26 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_27 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_28 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_29 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_30 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_31 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_32 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_33 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_34 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_35 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_36 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_37 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_38 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_39 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_40 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_41 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_42 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_43 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_44 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_45 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_46 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_47 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_48 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_49 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_50 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_51 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_52 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_53 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_54 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_55 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_56 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_57 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_58 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_59 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_60 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_61 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_62 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_63 c2 vb e2 vssa npn13G2 Nx=1 selft=0
XQ2_64 c2 vb e2 vssa npn13G2 Nx=1 selft=0

* R1: dVBE = 55 mV at 27 C across four units gives P = 104 nA
XR1_1 e2 r1_1 vssa current_core_runit
XR1_2 r1_1 r1_2 vssa current_core_runit
XR1_3 r1_2 r1_3 vssa current_core_runit
XR1_4 r1_3 e2a vssa current_core_runit

* Equal degeneration Ra under both emitter groups leaves dVBE on R1 alone but cuts the pair's
* net transconductance into n2 (gm1 - gm2) fivefold, to about 0.5 uS, so a few pF compensate
* the loop and MP5's gm stays above it.
XRa1_1 e1 ra1_1 vssa current_core_runit
XRa1_2 ra1_1 ra1_2 vssa current_core_runit
XRa1_3 ra1_2 ra1_3 vssa current_core_runit
XRa1_4 ra1_3 vssa vssa current_core_runit
XRa2_1 e2a ra2_1 vssa current_core_runit
XRa2_2 ra2_1 ra2_2 vssa current_core_runit
XRa2_3 ra2_2 ra2_3 vssa current_core_runit
XRa2_4 ra2_3 vssa vssa current_core_runit

* COLLECTOR CASCODES
* The pair's collectors sit a little under VB whatever the supply. With n1 and n2 following vdda
* the 64 Q2 collectors leaked more with supply than the eight of Q1, and P rose 0.2% from 1.14
* to 1.32 V.
XMNc1 n1 vcasn c1 vssa sg13_lv_nmos w=1u l=1u                  $ 25 x the density of XMNcd, 0.15 V under VB
XMNc2 n2 vcasn c2 vssa sg13_lv_nmos w=1u l=1u
* vcasn is one HBT diode plus one NMOS diode above ground, fed by a C copy so that it comes up
* with MP5 during start-up, before the pair conducts.
XMPcb1 vcasn_p n2 vdda vdda sg13_lv_pmos w=0.5u l=10u          $ C/4
XMPcb2 vcasn n2 vcasn_p vdda sg13_lv_pmos w=0.5u l=10u
XMNcd vcasn vcasn vcasn_q vssa sg13_lv_nmos w=5u l=1u
XQcd vcasn_q vcasn_q vssa vssa npn13G2 Nx=1 selft=0

* PTAT MIRROR
XMP1 n1 n1 vdda current_core_pshort
XMP2 n2 n1 vdda current_core_pshort

* START-UP
* kick is released by current the pair conducts, a small copy of MP1 against the starved pull-up,
* and not by VB: released at VB of 0.1 V, the core took 2 to 9 ms to start after en rose.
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

.subckt current_core_bias vdda vssa en_b trim3 trim2 trim1 trim0 vb n2 vcasn cz ip_int ip_sum ic_sum ic_ota

* VB DRIVER
* MP5 and the C copies stay uncascoded: their drains sit at fixed voltages, so a supply step moves
* every source-drain voltage alike and the copies keep C. A cascode here also needs vcasp to start.
XMP5 vb n2 vdda current_core_pshort

* COMPENSATION
* Miller capacitor: the loop's unity gain is (gm1 - gm2)/Cc, some tens of kHz, under the n1
* mirror pole and the split vb pole.
XCc n2 cz cap_cmim w=50u l=50u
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
XRt0_1 t0 vssa vssa current_core_rtrim
* Wide switches: four closed in series stay under 0.05% of R2. Minimum length, because a 0.3u
* switch left open leaked 4 nA past its segments at ff, 70 C.
XMt3 t3 trim3_b t2 vssa sg13_lv_nmos w=4u l=0.13u
XMt2 t2 trim2_b t1 vssa sg13_lv_nmos w=4u l=0.13u
XMt1 t1 trim1_b t0 vssa sg13_lv_nmos w=4u l=0.13u
XMt0 t0 trim0_b vssa vssa sg13_lv_nmos w=4u l=0.13u
XIt3 vdda vssa trim3 trim3_b current_core_inv
XIt2 vdda vssa trim2 trim2_b current_core_inv
XIt1 vdda vssa trim1 trim1_b current_core_inv
XIt0 vdda vssa trim0 trim0_b current_core_inv

* P COPIES AND CASCODE BIAS
* A replica of Q1 and its Ra gives P again off the loop. Seven units feed the diode that the large
* copies hang on, so their gate capacitance stays out of the core loop. One unit (P/8) feeds a weak
* diode, so vcasp tracks vdda and the copies keep their source-drain voltage over supply.
* A scale error of the replica is the same on both P copies, and the trim takes it out.
XQ4_1 c4 vb e4 vssa npn13G2 Nx=1 selft=0
XQ4_2 c4 vb e4 vssa npn13G2 Nx=1 selft=0
XQ4_3 c4 vb e4 vssa npn13G2 Nx=1 selft=0
XQ4_4 c4 vb e4 vssa npn13G2 Nx=1 selft=0
XQ4_5 c4 vb e4 vssa npn13G2 Nx=1 selft=0
XQ4_6 c4 vb e4 vssa npn13G2 Nx=1 selft=0
XQ4_7 c4 vb e4 vssa npn13G2 Nx=1 selft=0
XQ4_8 vcasp vb e4 vssa npn13G2 Nx=1 selft=0
XRa4_1 e4 ra4_1 vssa current_core_runit
XRa4_2 ra4_1 ra4_2 vssa current_core_runit
XRa4_3 ra4_2 ra4_3 vssa current_core_runit
XRa4_4 ra4_3 vssa vssa current_core_runit
XMNc4 n1b vcasn c4 vssa sg13_lv_nmos w=1u l=1u                 $ same as the pair's cascodes
XMPb vcasp vcasp vdda vdda sg13_lv_pmos w=0.15u l=60u         $ 0.25 V across the copy stacks
XMPd xd n1b vdda current_core_pstack
XMPdc n1b vcasp xd vdda sg13_lv_pmos w=4u l=1u
* One 4/10 x 4 stack: gm/Id = 11.4 /V from .op at tt and 100 nA, sigma_VT = 2.2 mV*um/sqrt(160 um^2),
* sigma_I/I = sqrt((11.4 * 0.174 mV)^2 + 0.026%^2 + (4 nm/4 um/2)^2 + (2 nm/40 um)^2) = 0.21%
XMPi xi n1b vdda current_core_pstack
XMPic ip_int vcasp xi vdda sg13_lv_pmos w=4u l=1u
XMPs xs n1b vdda current_core_pstack
XMPsc ip_sum vcasp xs vdda sg13_lv_pmos w=4u l=1u

* C COPIES
XMCs ic_sum n2 vdda current_core_pshort
XMCo ic_ota n2 vdda current_core_pshort

.ends current_core_bias
