* steps of f0 between adjacent codes, reach of the best code and the spread of Q
* f0s and qs hold f0 in Hz and Q at codes 0 to 7, and f0 should fall at every step
let codes = length(f0s)
let steps_pct = vector(codes-1)
let k = 0
repeat $&codes
  if k < codes-1
    let steps_pct[k] = (f0s[k]/f0s[k+1]-1)*100
  end
  let k = k+1
end
let step_max_pct = vecmax(steps_pct)
let step_min_pct = vecmin(steps_pct)
let best_err_pct = vecmin(abs(f0s/4.8meg-1))*100
let q_min = vecmin(qs)
let q_max = vecmax(qs)
print step_max_pct step_min_pct best_err_pct q_min q_max
