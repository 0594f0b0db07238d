* f0 at -90 degrees, Q as the gain there over the 100 kHz gain, all against the vin pin
let h = v(out)/v(vin)
let hmag = mag(h)
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac lp_gain_100k_db find hdb at=100k
meas ac h100k find hmag at=100k
meas ac f0_hz when hph=-90
meas ac hf0 find hmag at=f0_hz
let lp_f0_mhz = f0_hz/1e6
let lp_q = hf0/h100k
