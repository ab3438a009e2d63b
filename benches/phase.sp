* Open-loop two-phase power stage

* design point
.param t_on = 3n
.param t_dead = 0.4n
.param cf_total = 26p
.param edge = 50p

* second run sets long = 1 for t_OFF = off_ratio t_ON, off_ratio given with vdd
.param long = 0
.param ratio = {off_ratio}
.param t_off = {long > 0.5 ? ratio*t_on : t_dead}
.param period = {2*(t_on + t_off)}

* drive rule
.param drive = {vdd - 1.0}
.param drive_s1 = {s1_boost > 0.5 ? vdd + 0.2 : vdd - 1.0}

* settle and measure windows in whole periods
.param settle_periods = 100
.param measure_periods = 10

.csparam vdd_value = {vdd}
.csparam iload_value = {iload}
.csparam period_value = {period}
.csparam settle_value = {settle_periods}
.csparam measure_value = {measure_periods}

* supply, load and output capacitor
VIN VIN 0 DC {vdd}
ILOAD VOUT 0 DC {iload}
XCOUT VOUT 0 cap_cmim w=74.54u l=74.54u m=24

* two phases, 180 degrees apart
X1 VIN VOUT 0 CT1 CB1 G11 G12 G13 G14 esk_phase
X2 VIN VOUT 0 CT2 CB2 G21 G22 G23 G24 esk_phase

* phase 1 in A and phase 2 in B from t = 0
VG11 G11 CT1 PULSE(0 {drive_s1} 0 {edge} {edge} {t_on - 2*edge} {period})
VG13 G13 CB1 PULSE(0 {drive} 0 {edge} {edge} {t_on - 2*edge} {period})
VG12 G12 VOUT PULSE(0 {drive} {t_on + t_off} {edge} {edge} {t_on - 2*edge} {period})
VG14 G14 0 PULSE(0 {drive} {t_on + t_off} {edge} {edge} {t_on - 2*edge} {period})
VG21 G21 CT2 PULSE(0 {drive_s1} {t_on + t_off} {edge} {edge} {t_on - 2*edge} {period})
VG23 G23 CB2 PULSE(0 {drive} {t_on + t_off} {edge} {edge} {t_on - 2*edge} {period})
VG22 G22 VOUT PULSE(0 {drive} 0 {edge} {edge} {t_on - 2*edge} {period})
VG24 G24 0 PULSE(0 {drive} 0 {edge} {edge} {t_on - 2*edge} {period})

* start from the slow-switching steady state
.param vout_start = {vdd/2 - iload*(t_on + t_off)/(2*cf_total)}
.ic v(VOUT)={vout_start} v(CT1)={vout_start} v(CB1)=0 v(CT2)={vdd} v(CB2)={vout_start}

.control
set num_threads=1

* run 1 at t_OFF = t_DEAD
let t_stop = (settle_value + measure_value)*period_value
let t_from = settle_value*period_value
tran 10p $&t_stop 0 20p
meas tran vout_mean avg v(vout) from=$&t_from to=$&t_stop
meas tran vout_max max v(vout) from=$&t_from to=$&t_stop
meas tran vout_min min v(vout) from=$&t_from to=$&t_stop
let reff_full_ohm = (vdd_value/2 - vout_mean)/iload_value
let vout_v = vout_mean
let ripple_mv = 1000*(vout_max - vout_min)
echo "reff_full_ohm = $&reff_full_ohm"
echo "vout_v = $&vout_v"
echo "ripple_mv = $&ripple_mv"

* run 2 at t_OFF = off_ratio t_ON
alterparam long = 1
reset
let t_stop = (settle_value + measure_value)*period_value
let t_from = settle_value*period_value
tran 10p $&t_stop 0 20p
meas tran vout_mean avg v(vout) from=$&t_from to=$&t_stop
meas tran vout_max max v(vout) from=$&t_from to=$&t_stop
meas tran vout_min min v(vout) from=$&t_from to=$&t_stop
let reff_ohm = (vdd_value/2 - vout_mean)/iload_value
let vout_long_v = vout_mean
let ripple_long_mv = 1000*(vout_max - vout_min)
echo "reff_ohm = $&reff_ohm"
echo "vout_long_v = $&vout_long_v"
echo "ripple_long_mv = $&ripple_long_mv"
let vout_long_min_v = vout_min
echo "vout_long_min_v = $&vout_long_min_v"
.endc

.end
