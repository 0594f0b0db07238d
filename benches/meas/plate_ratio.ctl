* worst error in percent of C2/(2 C1) at each code of c1s and c2s and of R1/R2 from r1 and r2
let c_ratios = c2s/(2*c1s)
let r_ratio = r1/r2
let c_worst = vecmax(abs(c_ratios-1))
let r_worst = abs(r_ratio-1)
let ratio_err_pct = 100*max(c_worst, r_worst)
