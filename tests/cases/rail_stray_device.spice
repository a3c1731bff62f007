* ribe_rail with a plain capacitor that the rail check does not know

.subckt ribe_rail vdd vlocal vss
XR vdd vlocal vss rppd w=90u l=1.1u
XC1 vlocal vss cap_cmim w=71.6u l=71.6u
C2 vlocal vss 1n
.ends ribe_rail
