* zero of a series resistance and capacitance from its admittance dy_re + j dy_im at f_meas
let dz_re = dy_re/(dy_re*dy_re+dy_im*dy_im)
let dz_im = -dy_im/(dy_re*dy_re+dy_im*dy_im)
let zero_hz = f_meas*abs(dz_im)/dz_re
