* Operating-point start of the current core in state 0, code 8, 37 C. Without it the reference
* core of the conversion found no operating point at ss, 0 C by gmin or source stepping.
* It names only nets that the schematic and the extracted netlist share: the extracted netlist
* keeps the labelled nets alone, and ngspice stops at an expression set on a missing node.
.nodeset v(xcore.vb)=0.65 v(xcore.cz)=0.65 v(xcore.n1)={vdd-0.49} v(xcore.n2)={vdd-0.47}
+ v(xcore.n1b)={vdd-0.49} v(xcore.e1)=0.117 v(xcore.e2)=0.175 v(xcore.e4)=0.117
+ v(xcore.ecom)=0.06 v(xcore.vcasn)=0.71 v(pc)=0.49 v(xswitches.diode_top)=0.31
+ v(xcore.gc0)=0.445 v(xcore.ge0)=0.117 v(xcore.gc1)=0.445 v(xcore.ge1)=0.117
+ v(xcore.gc2)=0.506 v(xcore.ge2)=0.175 v(xcore.gc3)=0.506 v(xcore.ge3)=0.175
+ v(xcore.gc4)=0.506 v(xcore.ge4)=0.175 v(xcore.gc5)=0.506 v(xcore.ge5)=0.175
+ v(xcore.gc6)=0.506 v(xcore.ge6)=0.175 v(xcore.gc7)=0.506 v(xcore.ge7)=0.175
+ v(xcore.gc8)=0.506 v(xcore.ge8)=0.175 v(xcore.gc9)=0.506 v(xcore.ge9)=0.175
