* Leeward-Bias wire loads between the leaves

* Estimated at 0.1 fF per um of route until the top level is drawn
.subckt leeward_loads vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3 vhalf vbp vbn gp rtop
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
.ends leeward_loads

* The top level with its loads, as every bench instantiates it
.subckt leeward_bias_loaded vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3
xcore vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3 leeward_bias
xloads vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3
+ xcore.vhalf xcore.vbp xcore.vbn xcore.gp xcore.rtop leeward_loads
.ends leeward_bias_loaded
