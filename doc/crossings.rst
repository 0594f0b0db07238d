Crossing runs
=============

The locked corners of dvcc_filter move everything together: tt, slow (ss transistors and wcs passives at 1.08 V and 0 C), fast (ff transistors and bcs passives at 1.32 V and 110 C) and hot (fs transistors and bcs passives at 1.08 V and 110 C). The specification's ranges also allow the extremes to part, so every testbench that has corners is run once more at eight crossing corners, where transistors, passives, supply and temperature are taken from different ends. The whole filter is also run in band-pass, high-pass and notch at slow and fast, and the bias start-up is run from a 50 ns and a 1 ms supply ramp. These runs are not part of CI.

The configuration crossings/crossings.toml includes signoff/dvcc_filter.toml, so every cell, testbench, SPICE option and row of the filter applies unchanged. signoff adds included files up, so the crossing corners stand beside the locked corners in one list. The crossing configuration adds the corners below, the testbenches mode_ac and startup_ramp, and two rows for startup_ramp.

Corners
-------

============== ======= ====================== ====== ===========
Corner         Process Resistors, capacitors, Supply Temperature
                       bipolars
============== ======= ====================== ====== ===========
ss_bcs_cold    ss      bcs                    1.08 V 0 C
ff_wcs_hot     ff      wcs                    1.32 V 110 C
ff_low_hot     ff      typ                    1.08 V 110 C
tt_low_hot     tt      typ                    1.08 V 110 C
ff_bcs_low_hot ff      bcs                    1.08 V 110 C
ss_wcs_hot     ss      wcs                    1.08 V 110 C
fs_typ         fs      typ                    1.2 V  27 C
sf_typ         sf      typ                    1.2 V  27 C
============== ======= ====================== ====== ===========

ff_low_hot, tt_low_hot and ff_bcs_low_hot surround the locked hot corner (fs transistors and bcs passives at 1.08 V and 110 C) with other transistor and passive corners, because the cascodes of the X and Z ports have the least headroom when hot at the low supply.

Running
-------

You start every case with ``make crossings``. It rebuilds the GDS of the three drawn leaves (``make layout``), because signoff extracts the core, the input switch and the passives from them, and the mode logic (``make rtl``), which the whole-circuit testbenches run. It then runs ``python3 crossings/run_crossings.py --workers 2``. The script reads the testbenches from crossings/crossings.toml and the files it includes, and it runs every one that has corners (all but logic and flow, which set no_corners) at every crossing corner. A testbench added to signoff/dvcc_filter.toml is therefore run without a change to the script. mode_ac and startup_ramp run at slow and fast only.

The 190 cases (23 testbenches at 8 corners, 2 mode_ac runs and 4 startup_ramp runs) take about 187 minutes of CPU time, 28 minutes with eight workers on eight cores. The modes testbench (codes 4, 0 and 7) takes about 9 minutes a case, tune_change about 3.5 minutes and func about a minute. Each worker runs one ``signoff sim`` with ``-j 1``, so the default of two workers keeps to two cores. You set another count with ``make crossings CROSSING_WORKERS=4``. The cases finish out of order when more than one worker runs, but the summary always lists them in the order of the case list.

Each case is one ``signoff sim`` call with ``--samples 0``, and its temperature and supply are pinned to the corner's with ``--at``, because lp_f0 and lp_q would otherwise add runs at 0 and 110 C, and lowvdd_f0 and lowvdd_func a run at 1.0 V. Rows over mismatch samples (mc_f0, mc_gain, mc_offset and z_error) are left out, so offset prints its nominal offset with no row, and the Z error current of dvcc is a single nominal run. For example, you repeat one case by hand with::

    signoff sim crossings/crossings.toml thd --corner tt_low_hot --samples 0 --at temp=110 --at vdd=1.08

A case that cannot be run prints ``FAILED to run`` with its reason, and the target goes on with the next case. It fails on an ngspice error, a failed measure, an unknown testbench or corner, a line of the log that cannot be read, a row of the testbench that was not printed, or a run longer than an hour. The target ends non-zero if any case could not run. A missed row does not stop the target, and it is listed in the summary at the end together with the wall and CPU time. Each case writes its log to build/crossings/CASE.log and its runs to build/crossings/CASE/. The summary is kept in build/crossings/summary.txt, and every case's figures and row states in build/crossings/summary.json.

The results below are written from build/crossings/summary.json by ``make crossings-table`` (crossings/crossings_table.py) into doc/crossings_results.rst, which this page includes. The script names the commit of the run. It refuses a run made with uncommitted changes, a tree with uncommitted changes, and a run whose commit differs from the present one outside doc. You therefore commit first, run ``make crossings`` and then ``make crossings-table``, and commit the tables. A case that could not run is listed in the tables with its reason.

Cases
-----

============ ================== ========================================================================
Testbench    Block              Figures
============ ================== ========================================================================
ac           filter, low-pass   f0, Q, gain at 100 kHz and highest stop-band gain from 50 MHz to 1 GHz
offset       filter, low-pass   output offset against vcm, without mismatch
thd          filter, low-pass   THD of a 200 mVpp, 500 kHz tone
noise        filter, low-pass   output noise from 10 kHz to 10 MHz
supply       filter             supply current after power-up
psrr         filter, low-pass   supply rejection at 1 MHz
switch       in_switch          on-resistance of the signal and reference gates against R2
stab         core, out_buf,     phase margins of the DVCC X loop, the output buffer with 2 pF and the
             vcm_ref            vcm follower
startup      core (bias)        settling of the reference current after a 1 us ramp, start-up current
                                left over
func         whole IP and logic low-pass gain of a 500 kHz tone from power-up
modes        whole IP and logic worst tone-gain error stepped through low-pass, band-pass and high-pass
dvcc         core               i(z)/i(x) error at 10 MHz, Z output conductance, Z error current
vcmz         vcm_ref            impedance that input a sees through its switch to vcm, against R2
tune         filter, low-pass   f0 and Q at every tuning code, steps between codes, reach of the best code
tune_change  whole IP and logic settling of out under a tone after each of the codes 4, 0, 7 and 4
notch        filter, notch      notch depth at out at codes 0, 4 and 7
overlap      in_switch          charge from vin to vss through both gates when the enables swap
bank         passives           load on o and z beyond the drawn capacitors, zero of the largest bank bit
dc           filter, low-pass   systematic offsets of out and vcm, tracking error 100 and 150 mV from vcm
passives     passives           C2/(2 C1) at codes 0, 4 and 7 and R1/R2 from AC currents between plates
model        model and blocks   f0 and gain at f0 of the real-number model against the transistors, f0 at
                                codes 0 and 7
power_down   whole IP and logic supply current and vin current with pd high from the supply ramp
wake_up      whole IP and logic time from pd falling to ready, level and tone of out at ready's rising edge
mode_ac      filter, 3 modes    band-pass peak, high-pass gain and 3 dB edge, notch depth
startup_ramp core (bias)        settling after the end of a 50 ns or 1 ms ramp, start-up current left
                                over
============ ================== ========================================================================

The first 23 testbenches run at the eight crossing corners. mode_ac and startup_ramp run at slow and fast. The specification sets noise, idd and modes at tt only, and tune_modes and notch_depth extend modes at tt, so the noise, supply, modes and notch testbenches are judged against those limits at each crossing for information. The project sets idd_off at tt and slow, idd_off_hot at fast and hot and vin_off at tt, and the power_down testbench is judged against all three at each crossing for information too. A miss of these rows at a crossing is not a miss of the specification.

mode_ac sets the mode pins of the low-pass fixture to band-pass (a at vcm, b at vss, c at vin), then high-pass (b and c at vin) and then notch (a, b and c at vin), with an AC sweep from 100 kHz to 100 MHz at 1000 points a decade in each. Every figure is read from v(out)/v(vin) at the vin pin. The band-pass peak is the highest point of the sweep. The high-pass gain is read at 4 times the band-pass peak frequency, and its 3 dB edge is the first frequency where the high-pass rises through 3 dB below that gain. The notch depth is the 100 kHz gain less the lowest point of the sweep. For an ideal Butterworth biquad the band-pass peaks at 0 dB at f0, the high-pass is -0.02 dB at 4 f0 and 3 dB down at f0, and the notch lies at f0. The specification sets no limit on these figures, so no row judges them.

startup_ramp uses the low-pass fixture with ramp_time set through ``--at``. The fixture's default of 1 us is the ramp of every other testbench. The run lasts 20 us past the ramp end. As in the start-up testbench, the reference current is read at the bias diode of vcm_ref and the start-up current through a replica of the start-up device, because the extracted core has no device names. The settling into 5% is timed from the ramp end and reads 0 when the reference is already within 5% when the ramp ends. The rows ramp_startup and ramp_startup_off hold these figures to the specification's start-up limits (10 us and 1%).

Results
-------

The run of commit de8b695 simulates the core, the input switches and the passives from their drawn layouts, and vcm_ref and out_buf from their schematics. Every row that the specification sets at every corner is met at every crossing, the PSRR stretch row included (41.9 dB or more), and so are the project's own rows except lp_stop, tune_modes and bank_o_load. THD is -47.7 dB or lower at every crossing, and the Z output conductance is 2.50 uS at ff_bcs_low_hot, its worst crossing, against its 3 uS budget. vcm_impedance reads 4.39% at ss_bcs_cold, its worst crossing, where the 1:4 follower of commit 1efafb9 read 5.02% (design notes, "Output impedance over its row at a crossing"). The tuning rows hold at every crossing. The largest step between codes reads 11.25% at ff_wcs_hot against 13%, Q stays between 0.670 and 0.748 at every code, and the settling after a code change reads 0.33 us at ff_wcs_hot against 5 us. The notch is 24.0 dB deep or more at every crossing, against the 20 dB that its row sets at tt. On the drawn leaves, the reset overlap reads 3.97 fC or less, C2/(2 C1) and R1/R2 hold within 0.09%, and the zero of the largest bank bit stays at 279 MHz or more. Power-down and wake-up hold at every crossing: idd_off_hot reads 3.38 uA at ff_wcs_hot at the most, ready rises 10.3 us after pd falls, and out is within 0.39 mV and the tone within 0.023% of their settled values at ready.

lp_stop misses at every crossing, as it does at the locked corners (signoff/pending). tune_modes misses at every crossing, as it does at tt at code 0. bank_o_load misses at ss_bcs_cold (5.32%) and ff_bcs_low_hot (5.32%), the crossings with bcs passives, as it does at fast and hot. idd and modes miss at some crossings, where the specification does not set them. The supply current grows with the supply and the temperature (776 uA at ff_bcs_low_hot), and the modes testbench compares each tone with the ideal response at the code's nominal f0, while f0 moves with the passives and the temperature. modes is met at fs_typ and sf_typ. idd_off and vin_off, which the project sets at tt and slow and at tt, miss at the 110 C crossings, where leakage rules and the idd_off_hot bar of 10 uA applies. vcm - vdd/3 reads 4.28 mV at ff_bcs_low_hot in the dc testbench, which no row bounds yet. It is above the 3 mV that the plan sets for the vcm_error row of the drawn vcm_ref (design review, finding 52).

The commits after the run outside doc change README.md only.

.. include:: crossings_results.rst
