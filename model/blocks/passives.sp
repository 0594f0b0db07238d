* dvcc_filter passives for the model
.include header.spice
.include cells.spice

* the passives block with its banks, each port held at the common mode
* nb and nc sit at vss as in low-pass, so C1 is seen from o and C2 from z.
Xpassives vdd 0 o x z na 0 0 tune_on2 tune_on1 tune_on0 passives
Vdd vdd 0 {vdd}
Vo o 0 dc {vdd/3} ac 0
Vx x 0 dc {vdd/3} ac 0
Va na 0 dc {vdd/3} ac 0
Vz z 0 dc {vdd/3} ac 0
Vtune2 tune_on2 0 dc 0
Vtune1 tune_on1 0 dc 0
Vtune0 tune_on0 0 dc 0

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set store = $curplot

* drive o, x, na and z in turn at every code, reading the current into each port
foreach code 0 1 2 3 4 5 6 7
  let level2 = supply*floor({$code}/4)
  let level1 = supply*(floor({$code}/2)-2*floor({$code}/4))
  let level0 = supply*({$code}-2*floor({$code}/2))
  alter Vtune2 dc = $&level2
  alter Vtune1 dc = $&level1
  alter Vtune0 dc = $&level0
  echo "passives: code $code"
  foreach port o x a z
    alter V$port acmag=1
    ac dec 20 100k 1g
    let io_re = -real(i(Vo))
    let io_im = -imag(i(Vo))
    let ix_re = -real(i(Vx))
    let ix_im = -imag(i(Vx))
    let ia_re = -real(i(Va))
    let ia_im = -imag(i(Va))
    let iz_re = -real(i(Vz))
    let iz_im = -imag(i(Vz))
    wrdata passives_code{$code}_{$port}.txt io_re io_im ix_re ix_im ia_re ia_im iz_re iz_im
    setplot $store
    alter V$port acmag=0
  end
end
.endc
.end
