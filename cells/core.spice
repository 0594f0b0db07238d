* dvcc_filter core
.include dvcc.spice
.include bias_ref.spice

.subckt core vdd vss y1 y2 x xs z vref ib_vcm ib_buf pd
Xdvcc vdd vss y1 y2 x xs z vref pbias dvcc
Xbias vdd vss pbias nbias ib_vcm ib_buf pd bias_ref
.ends core
