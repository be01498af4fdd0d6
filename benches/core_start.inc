* Operating-point help for a deck whose current core is the instance Xcore of the drawn core.
* The self-biased core has a state with no current beside the running one, and the 47 dummy
* HBTs of the drawn core, at zero bias, give their internal nodes conductances far below the
* rest of the matrix, so ngspice called the matrix singular at their base nodes. The core's nodes
* start near the running state, and the pivot threshold admits those small entries. Included by
* the OTA-loop bench and the trim search's decks.
.options pivrel=1e-6
.nodeset v(xcore.vb)=0.65 v(xcore.cz)=0.65 v(xcore.n1)={vdd-0.51} v(xcore.n2)={vdd-0.51}
+ v(xcore.c1)=0.51 v(xcore.c2)=0.51 v(xcore.e1)=0.05 v(xcore.e2)=0.1 v(xcore.vcasn)=0.85
