* charge through both gates at once in the swap_window after each of two swaps, worst of the two, in fC
* isig leaves sig into the switch and iref leaves the switch into ref. At each instant only the smaller
* of the two counts, and only while both flow the same way, so the charge that one gate alone takes
* from its own pin (channel charge, node recharge) is left out.
let smaller = (isig+iref-abs(isig-iref))/2
let larger = (isig+iref+abs(isig-iref))/2
let through = (smaller+abs(smaller))/2+(abs(larger)-larger)/2

* integrate each swap
let first_end = first_swap+swap_window
let second_end = second_swap+swap_window
meas tran q_first integ through from=$&first_swap to=$&first_end
meas tran q_second integ through from=$&second_swap to=$&second_end

* check the windows, because meas integrates a window past the run only up to its end
let run_end = time[length(time)-1]
if first_end > second_swap or second_end > run_end
  echo "error: swap windows of $&first_swap, $&second_swap and $&swap_window s do not fit in a run of $&run_end s"
else
  let overlap_fc = max(q_first, q_second)*1e15
  print overlap_fc
end
