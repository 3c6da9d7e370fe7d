* Leeward-Bias top level

.subckt leeward_bias vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3

* reference and loop
xdivider vref vss vhalf leeward_divider
xselfbias vdd vss pd vbp vbn leeward_selfbias
xota vdd vss pd rtop vhalf vbp gp leeward_ota
xrref rtop vss trim0 trim1 trim2 trim3 trim4 leeward_rref

* output bank
xbank vdd vss pd vbn gp rtop src0 src1 src2 src3 snk0 snk1 snk2 snk3
+ en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3 leeward_bank

* Wire loads of the nets between the leaves are in spice/leeward_loads.spice

.ends leeward_bias
