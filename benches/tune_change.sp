* dvcc_filter whole circuit under a tone through tuning codes 4, 0, 7 and back to 4
.param tstep=4u
.include ip.inc

* codes 0, 7 and 4 from 14, 22 and 30 us, the times that the settling measure is given
* The first change waits until the tap has settled with wcs passives, which takes until about 12 us.
.param code1=0 code2=7 code3=4 tune_at1=14u tune_at2=22u tune_at3=30u

* low-pass, a 200 mVpp tone at 500 kHz from 6 us
Vmode1 mode1_src 0 0
Vmode0 mode0_src 0 0
Vsig vin2 vin1 dc 0 sin(0 0.1 500k 6u)

.control
save out
tran 2n 38u 0 2n

* out on an even grid for the settling measure
linearize out
wrdata tune_change.txt out
.endc
.end
