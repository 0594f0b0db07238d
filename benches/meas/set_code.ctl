* put the code on the bank enables Vtune2, Vtune1 and Vtune0, at the supply level
let bit2 = floor(code/4)
let bit1 = floor(code/2)-2*bit2
let bit0 = code-2*floor(code/2)
let level2 = supply*bit2
let level1 = supply*bit1
let level0 = supply*bit0
alter Vtune2 dc = $&level2
alter Vtune1 dc = $&level1
alter Vtune0 dc = $&level0
