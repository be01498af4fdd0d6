* Wiring capacitance of the drawn current core on the nets of its regulating loop, for the
* core_loop testbench, which needs the core split in two halves and so cannot run the extracted
* netlist. Each value is the net's total from signoff extract of the layout (C only), rounded up.
.subckt current_core_loads vssa vb n1 n2 n1b vcasn e1 e2 e4 ecom cz
+ gc9 gc8 gc7 gc6 gc5 gc4 gc3 gc2 gc1 gc0
+ ge9 ge8 ge7 ge6 ge5 ge4 ge3 ge2 ge1 ge0
XCvb vb vssa cparasitic c=570f
XCn1 n1 vssa cparasitic c=400f
XCn2 n2 vssa cparasitic c=450f
XCn1b n1b vssa cparasitic c=420f
XCvcasn vcasn vssa cparasitic c=430f
XCe1 e1 vssa cparasitic c=350f
XCe2 e2 vssa cparasitic c=350f
XCe4 e4 vssa cparasitic c=280f
XCecom ecom vssa cparasitic c=100f
XCcz cz vssa cparasitic c=120f
XCgc9 gc9 vssa cparasitic c=240f
XCgc8 gc8 vssa cparasitic c=250f
XCgc7 gc7 vssa cparasitic c=220f
XCgc6 gc6 vssa cparasitic c=170f
XCgc5 gc5 vssa cparasitic c=150f
XCgc4 gc4 vssa cparasitic c=170f
XCgc3 gc3 vssa cparasitic c=160f
XCgc2 gc2 vssa cparasitic c=200f
XCgc1 gc1 vssa cparasitic c=150f
XCgc0 gc0 vssa cparasitic c=200f
XCge9 ge9 vssa cparasitic c=240f
XCge8 ge8 vssa cparasitic c=260f
XCge7 ge7 vssa cparasitic c=210f
XCge6 ge6 vssa cparasitic c=180f
XCge5 ge5 vssa cparasitic c=160f
XCge4 ge4 vssa cparasitic c=180f
XCge3 ge3 vssa cparasitic c=160f
XCge2 ge2 vssa cparasitic c=210f
XCge1 ge1 vssa cparasitic c=150f
XCge0 ge0 vssa cparasitic c=210f
.ends current_core_loads
