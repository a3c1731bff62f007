* ribe: differential class-E PA, top level

.subckt ribe inp inn en range vdd vdrain rfout vss

* local rails and bias
xrail_p vdd vlocal_p vss ribe_rail
xrail_n vdd vlocal_n vss ribe_rail
xbias vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank vss ribe_bias

* pre-drivers, both sides
* segment 1 runs in both ranges, so its NANDs take the sleep enable alone
xpre inp inn en_main en_aux a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vss ribe_predrive

* drawn core
xcore a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vbias vbias_aux bank
+ drain_p drain_n vss vss ribe_core

* wire loads
* each NAND output to its last inverter, an estimate until a top level draws that route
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
