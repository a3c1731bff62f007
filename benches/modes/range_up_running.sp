* Ribe range pin rising with the carrier running, drain ramped from its low to its high level
.param range_before=0 range_after=1 stopped=0 sleep=0

.control
set datafile = range_up_running.dat
.endc

.include benches/modes/modes_body.inc

.end
