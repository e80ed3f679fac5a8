* stability: a short stand-in for the bench's template
.control
@GAIN@
op
ac dec 40 1k 10g
wrdata @LOOP_DATA@ dm_db dm_phase
.endc
.end
