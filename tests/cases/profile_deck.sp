profile deck
.include profile_cells.sp
* two buffers and a wire
vdd vdd 0 0.7
vin in 0 pulse(0 0.7 0 15p 15p 47p 125p)
xa in mid vdd buffer
xb mid
+ out vdd buffer params: load=2f
rwire out far 10
.control
tran 1p 1n
rusage everything
.endc
.end
