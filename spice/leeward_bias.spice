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

* Wire loads, 0.1 fF per um of route. The routes inside the drawn bank are
* extracted with it, so gp, rtop, vbn and pd keep only the stretch between
* their block and the bank's edge.
cwire_vhalf vhalf vss 6f
cwire_vbp vbp vss 12f
cwire_vbn vbn vss 8f
cwire_gp gp vss 10f
cwire_rtop rtop vss 5f
cwire_trim0 trim0 vss 10f
cwire_trim1 trim1 vss 10f
cwire_trim2 trim2 vss 10f
cwire_trim3 trim3 vss 10f
cwire_trim4 trim4 vss 10f
cwire_pd pd vss 15f
cwire_en_src0 en_src0 vss 10f
cwire_en_src1 en_src1 vss 10f
cwire_en_src2 en_src2 vss 10f
cwire_en_src3 en_src3 vss 10f
cwire_en_snk0 en_snk0 vss 10f
cwire_en_snk1 en_snk1 vss 10f
cwire_en_snk2 en_snk2 vss 10f
cwire_en_snk3 en_snk3 vss 10f

.ends leeward_bias
