* ribe: differential class-E PA, top level

.subckt ribe inp inn en range vdd vdrain rfout vss

* local rails and bias
xrail_p vdd vlocal_p vss ribe_rail
xrail_n vdd vlocal_n vss ribe_rail
xbias vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank vss ribe_bias

* pre-drivers, p side
* segment 1 runs in both ranges, so its NAND takes the sleep enable alone
xpre_p1 inp en_main a_p1 vlocal_p vss ribe_predrive scale=1.5
xpre_p2 inp en_aux a_p2 vlocal_p vss ribe_predrive scale=1.17
xpre_p3 inp en_aux a_p3 vlocal_p vss ribe_predrive scale=1.17
xpre_p4 inp en_aux a_p4 vlocal_p vss ribe_predrive scale=1.17

* pre-drivers, n side
xpre_n1 inn en_main a_n1 vlocal_n vss ribe_predrive scale=1.5
xpre_n2 inn en_aux a_n2 vlocal_n vss ribe_predrive scale=1.17
xpre_n3 inn en_aux a_n3 vlocal_n vss ribe_predrive scale=1.17
xpre_n4 inn en_aux a_n4 vlocal_n vss ribe_predrive scale=1.17

* drawn core
xcore a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vbias vbias_aux bank
+ drain_p drain_n vss vss ribe_core

* wire loads
* carrier inputs across four NANDs, and each NAND to its last inverter
xwi_p inp vss cparasitic c=10f
xwi_n inn vss cparasitic c=10f
xwa_p1 a_p1 vss cparasitic c=5f
xwa_p2 a_p2 vss cparasitic c=5f
xwa_p3 a_p3 vss cparasitic c=5f
xwa_p4 a_p4 vss cparasitic c=5f
xwa_n1 a_n1 vss cparasitic c=5f
xwa_n2 a_n2 vss cparasitic c=5f
xwa_n3 a_n3 vss cparasitic c=5f
xwa_n4 a_n4 vss cparasitic c=5f

* coils, match and balun
xnet drain_p drain_n vdrain rfout vss ribe_network

.ends ribe
