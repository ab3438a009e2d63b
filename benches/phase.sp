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

* rails of the plan
.param vdrv = 1.2
.param vp = {vdd + vdrv}
.param old_drive = {vdd - 1.0}

* drive 0 puts VIN - VOUT on every switch, drive 1 boosts S1 alone, drive 2 is the plan's
.param planned = {drive > 1.5 ? 1 : 0}
.param drive_s1 = {drive > 0.5 ? vdd + 0.2 : old_drive}
.param drive_s3 = {planned > 0.5 ? vdd : old_drive}
.param drive_s4 = {planned > 0.5 ? vdrv : old_drive}

* settle and measure windows in whole periods, shorter where the slow-limit start is close
.param settle_periods = {planned > 0.5 ? 30 : 100}
.param measure_periods = 10

.csparam vdd_value = {vdd}
.csparam iload_value = {iload}
.csparam period_value = {period}
.csparam settle_value = {settle_periods}
.csparam measure_value = {measure_periods}
.csparam step_value = {t_on/10}

* supply, load and output capacitor
VIN VIN 0 DC {vdd}
ILOAD VOUT 0 DC {iload}
XCOUT VOUT 0 cap_cmim w=74.54u l=74.54u m=24

* two phases, 180 degrees apart, each wide segment switched with its narrow one
X1 VIN VOUT 0 CT1 CB1 G11 G12 G13 G14 G11 G12 G13 G14 esk_phase
X2 VIN VOUT 0 CT2 CB2 G21 G22 G23 G24 G21 G22 G23 G24 esk_phase

* gate timing, phase 1 in A and phase 2 in B from t = 0
VA A 0 PULSE(0 1 0 {edge} {edge} {t_on - 2*edge} {period})
VB B 0 PULSE(0 1 {t_on + t_off} {edge} {edge} {t_on - 2*edge} {period})

* Mark a breakpoint shortly before every gate edge. A step of up to t_ON/10 that
* lands on the start of an edge left Newton unable to follow it.
.param lead = 20p
VMARK MARK 0 PULSE(0 1 {t_on + t_off - lead} 1p 1p {t_on - edge - 1p} {t_on + t_off})
RMARK MARK 0 1k

* S1 and S3 from floating bootstraps, S4 from ground
BG11 G11 CT1 V = {drive_s1}*v(A)
BG13 G13 CB1 V = {drive_s3}*v(A)
BG14 G14 0 V = {drive_s4}*v(B)
BG21 G21 CT2 V = {drive_s1}*v(B)
BG23 G23 CB2 V = {drive_s3}*v(B)
BG24 G24 0 V = {drive_s4}*v(A)

* S2 between VOUT and VP in the plan, else floating on VOUT
BG12 G12 0 V = v(VOUT) + v(B)*({planned}*({vp} - v(VOUT)) + (1 - {planned})*{old_drive})
BG22 G22 0 V = v(VOUT) + v(A)*({planned}*({vp} - v(VOUT)) + (1 - {planned})*{old_drive})

* start from the slow-switching steady state
.param vout_start = {vdd/2 - iload*(t_on + t_off)/(2*cf_total)}
.ic v(VOUT)={vout_start} v(CT1)={vout_start} v(CB1)=0 v(CT2)={vdd} v(CB2)={vout_start}

.control
set num_threads=1

* run 1 at t_OFF = t_DEAD
let t_stop = (settle_value + measure_value)*period_value
let t_from = settle_value*period_value
tran $&step_value $&t_stop
meas tran vout_mean avg v(vout) from=$&t_from to=$&t_stop
meas tran vout_max max v(vout) from=$&t_from to=$&t_stop
meas tran vout_min min v(vout) from=$&t_from to=$&t_stop
let reff_dead_ohm = (vdd_value/2 - vout_mean)/iload_value
let vout_v = vout_mean
let ripple_mv = 1000*(vout_max - vout_min)
meas tran cb1_min min v(cb1) from=$&t_from to=$&t_stop
meas tran cb2_min min v(cb2) from=$&t_from to=$&t_stop
meas tran ct1_max max v(ct1) from=$&t_from to=$&t_stop
meas tran ct2_max max v(ct2) from=$&t_from to=$&t_stop
let cb_min_v = min(cb1_min, cb2_min)
let ct_max_v = max(ct1_max, ct2_max)
echo "reff_dead_ohm = $&reff_dead_ohm"
echo "vout_v = $&vout_v"
echo "ripple_mv = $&ripple_mv"
echo "cb_min_v = $&cb_min_v"
echo "ct_max_v = $&ct_max_v"

* run 2 at t_OFF = off_ratio t_ON
alterparam long = 1
reset
let t_stop = (settle_value + measure_value)*period_value
let t_from = settle_value*period_value
tran $&step_value $&t_stop
meas tran vout_mean avg v(vout) from=$&t_from to=$&t_stop
meas tran vout_max max v(vout) from=$&t_from to=$&t_stop
meas tran vout_min min v(vout) from=$&t_from to=$&t_stop
let reff_ohm = (vdd_value/2 - vout_mean)/iload_value
let vout_long_v = vout_mean
let ripple_long_mv = 1000*(vout_max - vout_min)
let vout_long_min_v = vout_min
echo "reff_ohm = $&reff_ohm"
echo "vout_long_v = $&vout_long_v"
echo "ripple_long_mv = $&ripple_long_mv"
echo "vout_long_min_v = $&vout_long_min_v"
.endc

.end
