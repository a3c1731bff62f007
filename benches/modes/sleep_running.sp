* Ribe en falling with the carrier running, high range
.param range_before=1 range_after=1 stopped=0 sleep=1

.control
set datafile = sleep_running.dat
.endc

.include benches/modes/modes_body.inc

.end
