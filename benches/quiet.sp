* Ribe with the carrier off: no parasitic oscillation, high range
.param range_level={vdd} drain_supply={vdrain_high}

.control
set datafile = quiet.dat
.endc

.include benches/quiet_body.inc

.end
