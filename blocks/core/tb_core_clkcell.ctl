* The clocked power-up: VDD ramps 0 -> VDD in 10 us (as tb_core.ctl and the start-up's ramp bench), the start-up
* starts the core and releases the clock cell, and the core settles while it is clocked.  80 us in all; the step is at
* most 4 ns with gear integration and reltol 1e-4 (the clock cell's own bench: at larger steps or the default settings
* the solver crossed a latch's edge in one step and corrupted the flip-flops' bits).  The waves (Vref, the rotation line RT0N, the chop line CH1N, the start-up's EN and the supply current) go
* to blocks/core/characterize.py (clk_post), which takes over the last whole clock periods (six steps each, from a
* falling edge of RT0N with CH1N low to the next such edge): the average of Vref (against the DC benches' phase
* average at the same point), its ripple peak to peak (the straight line through the window taken out: what is left
* is the ripple at the clock and its harmonics), the average supply current, the step frequency, and the start-up
* settling (Vref within 1 % of that average after the ramp).
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
option method=gear trtol=1 reltol=1e-4
tran 4n 80u 0 4n uic
let nlast = length(v(vref)) - 1
keep vfin = v(vref)[nlast]
