* tb_core_clk's control text: a template that blocks/core/characterize.py (clk_measure_text) fills per point with the
* clock cell's line timing there (the cell's own bench, blocks/clk line_timing): {PULSES} becomes one `alter` of each
* line's pulse (its step, chop dead time, rotation break, and the lines' rise and fall times), {TMAX} the largest step
* and {TEND} the run's end (the release at 40 us, 30 us to settle, then the clock periods clk_figures reads).
* The power-up: VDD ramps 0 -> VDD in 10 us as in tb_core.ctl; gear integration at reltol 1e-4; ngspice puts a time
* point on every corner of the pulses.  The waves go to clk_figures (characterize.py): the average of Vref over whole
* clock periods, its ripple, the supply current, the step rate and the start-up's settling.
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
{PULSES}
option method=gear reltol=1e-4
tran {TMAX} {TEND} 0 {TMAX} uic
let nlast = length(v(vref)) - 1
keep vfin = v(vref)[nlast]
