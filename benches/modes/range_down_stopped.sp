* Ribe range pin falling with the carrier stopped, drain ramped from high to low, then the carrier starts
.param range_before=1 range_after=0 stopped=1 sleep=0

.control
set datafile = range_down_stopped.dat
.endc

.include benches/modes/modes_body.inc

.end
