* dvcc_filter whole circuit under a tone through tuning codes 4, 0, 7 and back to 4
.param tstep=4u
.include ip.inc

* codes 0, 7 and 4 from 14, 22 and 30 us
* The first change waits until the tap has settled with wcs passives, which takes until about 12 us.
.param code1=0 code2=7 code3=4 tune_at1=14u tune_at2=22u tune_at3=30u tone=500k tran_stop=38u
.csparam at1={tune_at1}
.csparam at2={tune_at2}
.csparam at3={tune_at3}
.csparam period={1/tone}
.csparam tran_stop={tran_stop}

* low-pass, a 200 mVpp tone at 500 kHz from 6 us
Vmode1 mode1_src 0 0
Vmode0 mode0_src 0 0
Vsig vin2 vin1 dc 0 sin(0 0.1 {tone} 6u)

.control
save out
tran 2n $&tran_stop 0 2n

* out on an even grid for the settling measure
linearize out
wrdata tune_change.txt out

* times for the settling measure
echo changes $&at1 $&at2 $&at3 > tune_change_times.txt
echo end $&tran_stop >> tune_change_times.txt
echo period $&period >> tune_change_times.txt
.endc
.end
