* a netlist in the form Magic writes: two units, a switch, a shorted dummy unit and resistor
.subckt core vdda vssa c e
X0 c c e vssa npn13g2 nx=1
X1 vssa c e vssa sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u pre_layout=0
X2 c c vssa vssa npn13G2 nx=1 selft=0
X3 vssa vssa vssa vssa npn13g2 nx=1
X4 vssa vssa vssa rhigh l=40u w=0.5u
X5 c e vssa rhigh l=40u w=0.5u
C0 c vssa 1.5f
.ends
