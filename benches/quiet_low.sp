* Ribe with the carrier off: no parasitic oscillation, low range
.param range_level=0 drain_supply={vdrain_low}

.control
set datafile = quiet_low.dat
.endc

.include benches/quiet_body.inc

.end
