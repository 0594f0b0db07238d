* notch depth at out below the 100 kHz gain and its frequency, against the vin pin
let h = v(out)/v(vin)
let hdb = db(h)
meas ac notch_pass_db find hdb at=100k
let notch_floor_db = vecmin(hdb)
let notch_depth_db = notch_pass_db-notch_floor_db

* frequency of the lowest grid point
let at_notch = hdb le notch_floor_db
let notch_mhz = vecmax(at_notch*real(frequency))/1e6
print notch_depth_db notch_mhz
