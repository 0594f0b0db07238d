* wake-up from power-down: time from pd falling at pd_fall to vready crossing ready_threshold,
* and the level and amplitude of vtone at ftone over one period from that edge against those
* over the last settled_periods of the run
meas tran t_ready when vready=$&ready_threshold rise=1 td=$&pd_fall
let wake_us = (t_ready-pd_fall)*1e6

* take the period from the edge
let tstart = t_ready
let periods = 1
.include tone_amplitude.ctl
let amp_ready = amp
meas tran level_ready avg vtone from=$&tstart to=$&tend

* take the settled periods at the end of the run
let run_end = time[length(time)-1]
let tstart = run_end-settled_periods/ftone
let periods = settled_periods
.include tone_amplitude.ctl
let amp_settled = amp
meas tran level_settled avg vtone from=$&tstart to=$&tend

let level_err_mv = abs(level_ready-level_settled)*1e3
let amp_err_pct = abs(amp_ready/amp_settled-1)*100
print wake_us level_err_mv amp_err_pct
