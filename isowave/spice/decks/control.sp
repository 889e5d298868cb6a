.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
quit
.endc
.end
