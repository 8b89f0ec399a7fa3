* pavcsa wire loads between blocks

* Estimate each net's wiring until the channel is drawn. The channel netlist
* holds devices alone, so every testbench loads these nets itself.
.subckt pavcsa_wires pz pzq s1 s1q vss
cw_pz pz vss 30f
cw_pzq pzq vss 30f
cw_s1 s1 vss 40f
cw_s1q s1q vss 40f
.ends pavcsa_wires
