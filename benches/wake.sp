* Ribe waking from sleep with the carrier running, high range
.param range_level={vdd} drain_supply={vdrain_high}

.control
set datafile = wake.dat
.endc

.include benches/wake_body.inc

.end
