.include lowpass_f0.ctl

* highest stop-band gain from 50 MHz to 1 GHz
meas ac lp_stop_db max hdb from=50meg to=1g
print lp_f0_mhz lp_q lp_stop_db
