Tuned modes at code 0: base capacitors that absorb the gates' load
==================================================================

The first attempt drew the base capacitors smaller than 8 and 16 units by the capacitance that the bank gates put on o and z, with gates of 3 um a unit. This is commit c9e8560::

    .param r_length=37u unit_side=11.39u c1b_side=29.97u c2b_side=42.75u
    XC1b o nb cap_cmim w={c1b_side} l={c1b_side}
    XC2b z nc cap_cmim w={c2b_side} l={c2b_side}

The run was ``signoff sim signoff/dvcc_filter.toml modes --corner tt --samples 0 --at code=0`` (and code=4), with the core extracted and the other blocks from their schematics. A second run on the same commit raised C2b by 4% and lowered C1b by 3%.

============================== ================ =====================
Figure                         c9e8560          C2b +4%, C1b -3%
============================== ================ =====================
tune_modes at code 0           1.22 dB          1.13 dB
Worst tone at code 0           band-pass f0/4   low-pass 2 f0
modes at code 4                0.86 dB          not run
============================== ================ =====================

The capacitance on z that is not driven from input c is a larger share of C2 at code 0, so the band-pass tone at f0/4 falls, and the X loop and the stop-band floor take more of the low-pass tone at 2 f0 (14.4 MHz). Neither size reached 1 dB.
