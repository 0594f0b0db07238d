* band-pass peak gain at out and its frequency, against the vin pin
let h = v(out)/v(vin)
let hdb = db(h)
let bp_peak_db = vecmax(hdb)

* frequency of the highest grid point
let at_peak = hdb ge bp_peak_db
let bp_peak_hz = vecmax(at_peak*real(frequency))
let bp_peak_mhz = bp_peak_hz/1e6
print bp_peak_db bp_peak_mhz
