* Wiring capacitance of the drawn current core on the nets of its regulating loop, for the
* core_loop testbench, which needs the core split in two halves and so cannot run the extracted
* netlist. Each value is the net's total from signoff extract of the layout (C only), rounded up.
.subckt current_core_loads vssa vb n1 n2 vcasn e1 e2 c1 c2 cz
XCvb vb vssa cparasitic c=400f
XCn1 n1 vssa cparasitic c=120f
XCn2 n2 vssa cparasitic c=150f
XCvcasn vcasn vssa cparasitic c=85f
XCe1 e1 vssa cparasitic c=170f
XCe2 e2 vssa cparasitic c=340f
XCc1 c1 vssa cparasitic c=130f
XCc2 c2 vssa cparasitic c=270f
XCcz cz vssa cparasitic c=100f
.ends current_core_loads
