* high-pass gain at out at 4 times $peak_hz, and the frequency where it is 3 dB below that, against the vin pin
let h = v(out)/v(vin)
let hdb = db(h)
let f_pass = 4*$peak_hz
meas ac hp_gain_4x_db find hdb at=$&f_pass

* first rising crossing of the 3 dB edge
let hp_edge_db = hp_gain_4x_db-3
meas ac hp_3db_hz when hdb=$&hp_edge_db rise=1
let hp_3db_mhz = hp_3db_hz/1e6
print hp_gain_4x_db hp_3db_mhz
