* superposition probe @CASE@
@NETWORK@
.option noinit

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
