* Operating-point start of the rotating core in state 0, code 8, 37 C, for the deck that finds
* state 0 and hands it to the other states. Without it, two of five draws at tt found no operating
* point by gmin or source stepping at reltol 1e-6.
* Group nodes are named both ways, as the schematic (xg0.c) and the extracted netlist (xg0_c) name
* them; ngspice warns of and ignores those that the netlist lacks.
.nodeset v(xcore.vb)=0.65 v(xcore.cz)=0.65 v(xcore.n1)={vdd-0.49} v(xcore.n2)={vdd-0.47}
+ v(xcore.n1b)={vdd-0.49} v(xcore.m1a)={vdd-0.49} v(xcore.m1b)={vdd-0.47}
+ v(xcore.e1)=0.117 v(xcore.e2)=0.175 v(xcore.e2a)=0.117 v(xcore.e4)=0.117 v(xcore.e5)=0.084
+ v(xcore.ecom)=0.06 v(xcore.vcasn)=0.71 v(xcore.vcasn_q)=0.55 v(xcore.vcasp)={vdd-0.68}
+ v(xcore.xd)={vdd-0.33} v(xcore.xi)={vdd-0.33} v(xcore.xs)={vdd-0.33} v(xcore.m5a)=0.65
+ v(pc)=0.49 v(xswitches.diode_top)=0.31
+ v(xcore.xg0.c)=0.445 v(xcore.xg0.e)=0.117 v(xcore.xg1.c)=0.445 v(xcore.xg1.e)=0.117 v(xcore.xg2.c)=0.506 v(xcore.xg2.e)=0.175
+ v(xcore.xg3.c)=0.506 v(xcore.xg3.e)=0.175 v(xcore.xg4.c)=0.506 v(xcore.xg4.e)=0.175 v(xcore.xg5.c)=0.506 v(xcore.xg5.e)=0.175
+ v(xcore.xg6.c)=0.506 v(xcore.xg6.e)=0.175 v(xcore.xg7.c)=0.506 v(xcore.xg7.e)=0.175 v(xcore.xg8.c)=0.506 v(xcore.xg8.e)=0.175
+ v(xcore.xg9.c)=0.506 v(xcore.xg9.e)=0.175 v(xcore.xg0_c)=0.445 v(xcore.xg0_e)=0.117 v(xcore.xg1_c)=0.445 v(xcore.xg1_e)=0.117
+ v(xcore.xg2_c)=0.506 v(xcore.xg2_e)=0.175 v(xcore.xg3_c)=0.506 v(xcore.xg3_e)=0.175 v(xcore.xg4_c)=0.506 v(xcore.xg4_e)=0.175
+ v(xcore.xg5_c)=0.506 v(xcore.xg5_e)=0.175 v(xcore.xg6_c)=0.506 v(xcore.xg6_e)=0.175 v(xcore.xg7_c)=0.506 v(xcore.xg7_e)=0.175
+ v(xcore.xg8_c)=0.506 v(xcore.xg8_e)=0.175 v(xcore.xg9_c)=0.506 v(xcore.xg9_e)=0.175
