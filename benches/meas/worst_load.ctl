* largest load in loads against its own drawn capacitance in drawn, in percent
let worst_load_pct = vecmax(loads/drawn)*100
