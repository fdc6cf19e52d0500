* trimsar analog core: sampling switches, DAC and comparator
.subckt trimsar_core inp inn sample strobe
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ trim4 trim3 trim2 trim1 trim0 decision vdd vss

* SAMPLING
xswitch_p inp top_p sample vdd vss bootstrap_switch
xswitch_n inn top_n sample vdd vss bootstrap_switch

* DAC
xdac top_p top_n
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ vdd vss sar_dac

* COMPARATOR
xcomparator top_p top_n strobe trim4 trim3 trim2 trim1 trim0 decision vdd vss comparator

* WIRE LOADS
* Estimated until the core is drawn: switch to array and array to comparator
* runs of about 100 um each on Metal3.
xwire_top_p top_p vss cparasitic c=10f
xwire_top_n top_n vss cparasitic c=10f
xwire_strobe strobe vss cparasitic c=5f
xwire_sample sample vss cparasitic c=8f
.ends trimsar_core
