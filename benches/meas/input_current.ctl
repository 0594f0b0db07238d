* average current into the vin pin through Vsig from 15 to 20 us, either sign, in nA
meas tran iin avg i(Vsig) from=15u to=20u
let vin_off_na = abs(iin)*1e9
print vin_off_na
