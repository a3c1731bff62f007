* Ribe waking from sleep with the carrier running, low range
.param range_level=0 drain_supply={vdrain_low}

.control
set datafile = wake_low.dat
.endc

.include benches/wake_body.inc

.end
