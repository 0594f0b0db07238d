* settling of iref into 5%, timed from the start of the supply ramp or from $settle_from, and the start-up current ikick left over
* Both final values are averaged over the last 2 us of the run, and a settling that ended before settle_from reads 0.
if $?settle_from
  let settle_start = $settle_from
else
  let settle_start = 0
end
let run_end = time[length(time)-1]
let final_from = run_end-2u
meas tran iref_final avg iref from=$&final_from to=$&run_end
meas tran ikick_final avg ikick from=$&final_from to=$&run_end
let settle_err = abs(iref/iref_final-1)
meas tran t_settled when settle_err=0.05 cross=last
let settle_us = max(t_settled-settle_start, 0)*1e6
let kick_pct = abs(ikick_final/iref_final)*100
print settle_us kick_pct
