* Ribe range pin rising with the carrier stopped, drain ramped from low to high, then the carrier starts
.param range_before=0 range_after=1 stopped=1 sleep=0

.control
set datafile = range_up_stopped.dat
.endc

.include benches/modes/modes_body.inc

.end
