* dvcc_filter whole circuit under a tone through tuning codes 4, 0, 7 and back to 4
.param tstep=4u
.include ip.inc

* codes 0, 7 and 4 from 10, 18 and 26 us, the times that the settling measure is given
.param code1=0 code2=7 code3=4 tune_at1=10u tune_at2=18u tune_at3=26u

* low-pass, a 200 mVpp tone at 500 kHz from 6 us
Vmode1 mode1_src 0 0
Vmode0 mode0_src 0 0
Vsig vin2 vin1 dc 0 sin(0 0.1 500k 6u)

.control
save out
tran 2n 34u 0 2n

* out on an even grid for the settling measure
linearize out
wrdata tune_change.txt out
.endc
.end
