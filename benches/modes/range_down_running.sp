* Ribe range pin falling with the carrier running, drain ramped from its high to its low level
.param range_before=1 range_after=0 stopped=0 sleep=0

.control
set datafile = range_down_running.dat
.endc

.include benches/modes/modes_body.inc

.end
