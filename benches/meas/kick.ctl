* start-up current ikick, from the replica biased at the start-up device's voltages over the last 2 us
* The drawn core's extraction renumbers its devices, so the start-up gate is read by its extracted
* name (xbias_st), which signoff does not map from the schematic name two levels down.
let run_end = time[length(time)-1]
let final_from = run_end-2u
meas tran st_final avg v(xdut.xcore.xbias_st) from=$&final_from to=$&run_end
meas tran pbias_final avg v(xdut.xcore.pbias) from=$&final_from to=$&run_end
set start_plot = $curplot
alter Vgkick dc = $&st_final
alter Vdkick dc = $&pbias_final
op
let ikick_dc = abs(i(Vdkick))
set kick_plot = $curplot
setplot $start_plot
let ikick = 0*time + {$kick_plot}.ikick_dc
