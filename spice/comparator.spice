.subckt comparator vdda vssa clk en vint vcm bs bs_b

* CLOCK GATE AND BUFFER
XMgn1 clk_b clk gate_mid vssa sg13_lv_nmos w=0.3u l=0.13u      $ minimum, slow 5 ns input edge
XMgn2 gate_mid en vssa vssa sg13_lv_nmos w=0.3u l=0.13u        $ minimum, logic input
XMgp1 clk_b clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u          $ matches the series NMOS pair
XMgp2 clk_b en vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMbn clk_int clk_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u       $ drives five gates and 5 fF
XMbp clk_int clk_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u       $ 2x for a sharp tail edge

* STRONGARM LATCH
XMtail tail clk_int vssa vssa sg13_lv_nmos w=1u l=0.13u        $ wide, keeps tail near ground
XMinm dm vint tail vssa sg13_lv_nmos w=1u l=0.5u               $ L 0.5 for gm and matching
XMinp dp vcm tail vssa sg13_lv_nmos w=1u l=0.5u                $ same as XMinm
XMnm xm xp dm vssa sg13_lv_nmos w=0.5u l=0.13u                 $ short, fast regeneration
XMnp xp xm dp vssa sg13_lv_nmos w=0.5u l=0.13u
XMpm xm xp vdda vdda sg13_lv_pmos w=0.5u l=0.13u               $ equal to the NMOS latch pair
XMpp xp xm vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMrxm xm clk_int vdda vdda sg13_lv_pmos w=0.3u l=0.13u         $ reset has 500 ns, minimum is plenty
XMrxp xp clk_int vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMrdm dm clk_int vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMrdp dp clk_int vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* The tail edge pulls about 2 fC out of each input gate. vint sits on 2 pF, so vcm gets
* the same 2 pF here to keep the kick common mode. Without it the 10 kOhm vcm source
* dips by tens of mV during the decision.
XCvcm vcm vssa cap_cmim w=36.5u l=36.5u                        $ 2 pF, matches Cint on vint

* DECISION BUFFERS
* Both latch outputs see the same gate, and the second input of the set gate is tied
* high as a dummy. A direct SR latch load on xp and xm depends on the stored state and
* gave several mV of hysteresis.
XMsn1 set xp set_mid vssa sg13_lv_nmos w=0.5u l=0.13u          $ strong pull-down, low trip point
XMsn2 set_mid vdda vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XMsp1 set xp vdda vdda sg13_lv_pmos w=0.15u l=0.3u             $ weak, switches only on a deep fall
XMsp2 set vdda vdda vdda sg13_lv_pmos w=0.15u l=0.3u           $ dummy, always off
XMrn1 reset xm reset_mid vssa sg13_lv_nmos w=0.5u l=0.13u
XMrn2 reset_mid en vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XMrp1 reset xm vdda vdda sg13_lv_pmos w=0.15u l=0.3u
XMrp2 reset en vdda vdda sg13_lv_pmos w=0.15u l=0.3u           $ en low forces reset

* SR LATCH
XMqn1 bs reset vssa vssa sg13_lv_nmos w=0.3u l=0.13u           $ parallel pull-down, 0.3 is enough
XMqn2 bs bs_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XMqp1 bs_mid reset vdda vdda sg13_lv_pmos w=0.6u l=0.13u       $ series pair, 2x to drive 15 fF
XMqp2 bs bs_b bs_mid vdda sg13_lv_pmos w=0.6u l=0.13u
XMqbn1 bs_b set vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XMqbn2 bs_b bs vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XMqbp1 bs_b_mid set vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMqbp2 bs_b bs bs_b_mid vdda sg13_lv_pmos w=0.6u l=0.13u

* WIRE LOADS
XCwclk clk vssa cparasitic c=2f
XCwclkb clk_b vssa cparasitic c=2f
XCwclki clk_int vssa cparasitic c=5f
XCwtail tail vssa cparasitic c=2f
XCwdm dm vssa cparasitic c=2f
XCwdp dp vssa cparasitic c=2f
XCwxm xm vssa cparasitic c=2f
XCwxp xp vssa cparasitic c=2f
XCwset set vssa cparasitic c=2f
XCwreset reset vssa cparasitic c=2f
XCwbs bs vssa cparasitic c=10f
XCwbsb bs_b vssa cparasitic c=10f
.ends
