* phase margin of the return ratio t, set by the calling deck; the crossing must be unique
.control
let tm = db(t)
let tp = 180/pi*cph(t)
meas ac f_unity when tm=0 cross=last
meas ac phase_unity find tp at=f_unity
meas ac phase_low find tp at=20
let pm = 180 + phase_unity
echo "pm_deg = $&pm"
echo "unity_hz = $&f_unity"
meas ac t_20hz find tm at=20
meas ac t_1khz find tm at=1k
meas ac t_1mhz find tm at=1e6
.endc
