* Gate-drive bench of two phases

* design point
.param t_on = 3.96n
.param t_dead = 0.47n
.param edge = 50p
.param vdrv = 1.2

* Hold the loop solution of the model at tt for every corner, since the deck cannot tell
* ss from ff. Point low is VIN 2.2 V at 1.5 mA, high 2.6 V at 1.5 mA, middle 2.4 V at 1 mA.
.param t_off_low = 0.47n
.param t_off_high = 7.0056n
.param t_off_middle = 6.5377n
.param wide_low = 1
.param wide_high = 0
.param wide_middle = 0
.param vout_low = 0.9914
.param vout_high = 0.9721
.param vout_middle = 0.9828
.param series_low = 1.0026
.param series_high = 1.052
.param series_middle = 1.0451
.param parallel_low = 1.1959
.param parallel_high = 1.5458
.param parallel_middle = 1.359
.param droop_s1_low = 0.4579
.param droop_s1_high = 0.3544
.param droop_s1_middle = 0.3188
.param droop_s3_low = 0.202
.param droop_s3_high = 0.1275
.param droop_s3_middle = 0.1155

* point of this run, 0 where the deck holds none
.param at_low = {abs(vdd - 2.2) < 1m && abs(iload - 1.5m) < 1u}
.param at_high = {abs(vdd - 2.6) < 1m && abs(iload - 1.5m) < 1u}
.param at_middle = {abs(vdd - 2.4) < 1m && abs(iload - 1m) < 1u}
.param known = {at_low + at_high + at_middle}
.param t_off = {at_low*t_off_low + at_high*t_off_high + at_middle*t_off_middle + (1 - known)*t_dead}
.param wide = {at_low*wide_low + at_high*wide_high + at_middle*wide_middle}
.param vout_start = {at_low*vout_low + at_high*vout_high + at_middle*vout_middle + (1 - known)*vdd/2}
.param series = {at_low*series_low + at_high*series_high + at_middle*series_middle + (1 - known)*vdd/2}
.param parallel = {at_low*parallel_low + at_high*parallel_high + at_middle*parallel_middle + (1 - known)*vdd/2}
.param droop_s1 = {at_low*droop_s1_low + at_high*droop_s1_high + at_middle*droop_s1_middle}
.param droop_s3 = {at_low*droop_s3_low + at_high*droop_s3_high + at_middle*droop_s3_middle}
.param period = {2*(t_on + t_off)}

* Delay the S3 and S4 inputs so that each state's two gates fall together. At VIN 2.6 V the
* S4 chain turns off about 1.2 ns before the S2 chain, and the S3 chain about 0.3 ns before
* the S1 chain. A gate that falls long before its partner leaves the pair afloat while the
* other switch still conducts, which took CB 0.08 V lower at ss_hot.
.param delay_s1 = 0
.param delay_s2 = 0
.param delay_s3 = 0.4n
.param delay_s4 = 1n

* Open the refill switches only once both phases have reached their state, and close them
* before either leaves it, since a refill switch open across a transition empties its
* bootstrap backwards.
.param refill_after = 1.5n
.param refill_before = 0.2n

* windows in whole periods
.param settle_periods = {at_low > 0.5 ? 12 : 10}
.param measure_periods = {at_low > 0.5 ? 4 : 2}

.csparam vdd_value = {vdd}
.csparam iload_value = {iload}
.csparam known_value = {known}
.csparam t_on_value = {t_on}
.csparam t_off_value = {t_off}
.csparam t_dead_value = {t_dead}
.csparam edge_value = {edge}
.csparam wide_value = {wide}
.csparam refill_before_value = {refill_before}
.csparam delay_s1_value = {delay_s1}
.csparam delay_s2_value = {delay_s2}
.csparam delay_s3_value = {delay_s3}
.csparam delay_s4_value = {delay_s4}
.csparam period_value = {period}
.csparam settle_value = {settle_periods}
.csparam measure_value = {measure_periods}
.csparam step_value = {t_on/10}

* supplies, load and output capacitor
VIN VIN 0 DC {vdd}
VDRV VDRV 0 DC {vdrv}
ILOAD VOUT 0 DC {iload}
XCOUT VOUT 0 cap_cmim w=73.89u l=73.89u m=28

* phases, each pin through a zero-volt source for its current
X1 PIN1 POUT1 PSS1 CT1 CB1 G11 G12 G13 G14 G11W G12W G13W G14W esk_phase
X2 PIN2 POUT2 PSS2 CT2 CB2 G21 G22 G23 G24 G21W G22W G23W G24W esk_phase
VPIN1 VIN PIN1 0
VPOUT1 POUT1 VOUT 0
VPSS1 PSS1 0 0
VPIN2 VIN PIN2 0
VPOUT2 POUT2 VOUT 0
VPSS2 PSS2 0 0

* drivers, each rail and gate through a zero-volt source, VQ from the other phase's BS3
XD1 DIN1 DOUT1 0 DDRV1 DQ1 DCT1 DCB1 BS1_1 BS3_1 IN11 IN12 IN13 IN14 IN11W IN12W IN13W IN14W R11 R13
+ D11 D12 D13 D14 D11W D12W D13W D14W esk_gdrv
XD2 DIN2 DOUT2 0 DDRV2 DQ2 DCT2 DCB2 BS1_2 BS3_2 IN21 IN22 IN23 IN24 IN21W IN22W IN23W IN24W R21 R23
+ D21 D22 D23 D24 D21W D22W D23W D24W esk_gdrv
VDIN1 VIN DIN1 0
VDOUT1 DOUT1 VOUT 0
VDDRV1 VDRV DDRV1 0
VDQ1 BS3_2 DQ1 0
VDCT1 DCT1 CT1 0
VDCB1 DCB1 CB1 0
VDIN2 VIN DIN2 0
VDOUT2 DOUT2 VOUT 0
VDDRV2 VDRV DDRV2 0
VDQ2 BS3_1 DQ2 0
VDCT2 DCT2 CT2 0
VDCB2 DCB2 CB2 0
VG11 D11 G11 0
VG12 D12 G12 0
VG13 D13 G13 0
VG14 D14 G14 0
VG11W D11W G11W 0
VG12W D12W G12W 0
VG13W D13W G13W 0
VG14W D14W G14W 0
VG21 D21 G21 0
VG22 D22 G22 0
VG23 D23 G23 0
VG24 D24 G24 0
VG21W D21W G21W 0
VG22W D22W G22W 0
VG23W D23W G23W 0
VG24W D24W G24W 0

* unit timing of each domain, phase 1 in state A and phase 2 in state B from t = 0
VU11 U11 0 PULSE(0 1 {delay_s1} {edge} {edge} {t_on - edge} {period})
VU13 U13 0 PULSE(0 1 {delay_s3} {edge} {edge} {t_on - edge} {period})
VU12 U12 0 PULSE(0 1 {t_on + t_off + delay_s2} {edge} {edge} {t_on - edge} {period})
VU14 U14 0 PULSE(0 1 {t_on + t_off + delay_s4} {edge} {edge} {t_on - edge} {period})
VUR1 UR1 0 PULSE(0 1 {t_on + t_off + refill_after} {edge} {edge} {t_on - edge - refill_after - refill_before} {period})
VU21 U21 0 PULSE(0 1 {t_on + t_off + delay_s1} {edge} {edge} {t_on - edge} {period})
VU23 U23 0 PULSE(0 1 {t_on + t_off + delay_s3} {edge} {edge} {t_on - edge} {period})
VU22 U22 0 PULSE(0 1 {delay_s2} {edge} {edge} {t_on - edge} {period})
VU24 U24 0 PULSE(0 1 {delay_s4} {edge} {edge} {t_on - edge} {period})
VUR2 UR2 0 PULSE(0 1 {refill_after} {edge} {edge} {t_on - edge - refill_after - refill_before} {period})

* Drive each input from its domain's low side across its domain's supply. These sources
* stand in for the level shifters, so their charge counts in no figure.
BIN11 IN11 CT1 V = v(BS1_1, CT1)*v(U11)
BIN12 IN12 VOUT V = v(VIN, VOUT)*v(U12)
BIN13 IN13 CB1 V = v(BS3_1, CB1)*v(U13)
BIN14 IN14 0 V = v(VDRV)*v(U14)
BIN11W IN11W CT1 V = {wide}*v(BS1_1, CT1)*v(U11)
BIN12W IN12W VOUT V = {wide}*v(VIN, VOUT)*v(U12)
BIN13W IN13W CB1 V = {wide}*v(BS3_1, CB1)*v(U13)
BIN14W IN14W 0 V = {wide}*v(VDRV)*v(U14)
BR11 R11 CT1 V = v(BS1_1, CT1)*v(UR1)
BR13 R13 CB1 V = v(BS3_1, CB1)*v(UR1)
BIN21 IN21 CT2 V = v(BS1_2, CT2)*v(U21)
BIN22 IN22 VOUT V = v(VIN, VOUT)*v(U22)
BIN23 IN23 CB2 V = v(BS3_2, CB2)*v(U23)
BIN24 IN24 0 V = v(VDRV)*v(U24)
BIN21W IN21W CT2 V = {wide}*v(BS1_2, CT2)*v(U21)
BIN22W IN22W VOUT V = {wide}*v(VIN, VOUT)*v(U22)
BIN23W IN23W CB2 V = {wide}*v(BS3_2, CB2)*v(U23)
BIN24W IN24W 0 V = {wide}*v(VDRV)*v(U24)
BR21 R21 CT2 V = v(BS1_2, CT2)*v(UR2)
BR23 R23 CB2 V = v(BS3_2, CB2)*v(UR2)

* Start from the analytic steady state as a t_ON begins. Phase 1 leaves state B with
* both bootstraps refilled, phase 2 leaves state A with both shared with their gates.
.ic v(VOUT)={vout_start} v(CT1)={series} v(CB1)=0 v(CT2)={vdd} v(CB2)={vdd - parallel}
.ic v(BS1_1)={series + vdd - droop_s3} v(BS3_1)={vdd}
.ic v(BS1_2)={2*vdd - droop_s3 - droop_s1} v(BS3_2)={2*vdd - parallel - droop_s3}

.control
set num_threads=1

* refuse a point without a loop solution
if known_value < 0.5
  echo "gdrv: error: the deck holds no loop solution at VIN $&vdd_value V and $&iload_value A"
  quit 1
end

* run, keeping the measured window only
let t_stop = (settle_value + measure_value)*period_value
let t_from = settle_value*period_value
tran $&step_value $&t_stop $&t_from

* Write the waveforms at VIN 2.6 V for the stress check, which reads them from the run's folder
if vdd_value > 2.55
  write gdrv.raw
end

* gates as parts of their domain's supply
let level_s1 = (v(g11) - v(ct1))/(v(bs1_1) - v(ct1))
let level_s2 = (v(g12) - v(vout))/(v(vin) - v(vout))
let level_s3 = (v(g13) - v(cb1))/(v(bs3_1) - v(cb1))
let level_s4 = v(g14)/v(vdrv)
let level_s1w = (v(g11w) - v(ct1))/(v(bs1_1) - v(ct1))
let level_s2w = (v(g12w) - v(vout))/(v(vin) - v(vout))
let level_s3w = (v(g13w) - v(cb1))/(v(bs3_1) - v(cb1))
let level_s4w = v(g14w)/v(vdrv)
let other_s1 = (v(g21) - v(ct2))/(v(bs1_2) - v(ct2))
let other_s2 = (v(g22) - v(vout))/(v(vin) - v(vout))
let other_s3 = (v(g23) - v(cb2))/(v(bs3_2) - v(cb2))
let other_s4 = v(g24)/v(vdrv)

* input edges at 50 %, phase 1 in the first measured period
let on_s1 = t_from + delay_s1_value + edge_value/2
let on_s3 = t_from + delay_s3_value + edge_value/2
let on_s2 = t_from + t_on_value + t_off_value + delay_s2_value + edge_value/2
let on_s4 = t_from + t_on_value + t_off_value + delay_s4_value + edge_value/2
let on_s1w = on_s1
let on_s2w = on_s2
let on_s3w = on_s3
let on_s4w = on_s4

* delay and edges of each chain
set chains = ( s1 s2 s3 s4 )
if wide_value > 0.5
  set chains = ( s1 s2 s3 s4 s1w s2w s3w s4w )
end
foreach chain $chains
  let on_at = on_{$chain}
  let off_at = on_at + t_on_value
  meas tran up_{$chain} when level_{$chain}=0.5 rise=1 td=$&on_at
  meas tran down_{$chain} when level_{$chain}=0.5 fall=1 td=$&off_at
  meas tran up_low_{$chain} when level_{$chain}=0.1 rise=1 td=$&on_at
  meas tran up_high_{$chain} when level_{$chain}=0.9 rise=1 td=$&on_at
  meas tran down_high_{$chain} when level_{$chain}=0.9 fall=1 td=$&off_at
  meas tran down_low_{$chain} when level_{$chain}=0.1 fall=1 td=$&off_at
  let on_delay_{$chain} = 1e9*(up_{$chain} - on_at)
  let off_delay_{$chain} = 1e9*(down_{$chain} - off_at)
  let value = on_delay_{$chain}
  echo "delay_{$chain}_on_ns = $&value"
  let value = off_delay_{$chain}
  echo "delay_{$chain}_off_ns = $&value"
  let value = 1e9*(up_high_{$chain} - up_low_{$chain})
  echo "rise_{$chain}_ns = $&value"
  let value = 1e9*(down_low_{$chain} - down_high_{$chain})
  echo "fall_{$chain}_ns = $&value"
end

* skew of the chains of each state, the inputs' own delays left out
if wide_value < 0.5
  foreach chain s1 s2 s3 s4
    let on_delay_{$chain}w = on_delay_{$chain}
    let off_delay_{$chain}w = off_delay_{$chain}
  end
end
let a_on = max(max(on_delay_s1, on_delay_s3), max(on_delay_s1w, on_delay_s3w)) - min(min(on_delay_s1, on_delay_s3), min(on_delay_s1w, on_delay_s3w))
let a_off = max(max(off_delay_s1, off_delay_s3), max(off_delay_s1w, off_delay_s3w)) - min(min(off_delay_s1, off_delay_s3), min(off_delay_s1w, off_delay_s3w))
let b_on = max(max(on_delay_s2, on_delay_s4), max(on_delay_s2w, on_delay_s4w)) - min(min(on_delay_s2, on_delay_s4), min(on_delay_s2w, on_delay_s4w))
let b_off = max(max(off_delay_s2, off_delay_s4), max(off_delay_s2w, off_delay_s4w)) - min(min(off_delay_s2, off_delay_s4), min(off_delay_s2w, off_delay_s4w))
let skew_a_ns = max(a_on, a_off)
let skew_b_ns = max(b_on, b_off)
echo "skew_a_ns = $&skew_a_ns"
echo "skew_b_ns = $&skew_b_ns"

* order of the turn-offs, positive where S1 follows S3 and S2 follows S4
let order_a_ns = 1e9*(down_s1 - down_s3)
let order_b_ns = 1e9*(down_s2 - down_s4)
echo "order_a_ns = $&order_a_ns"
echo "order_b_ns = $&order_b_ns"

* dead time at the gates, A to B on phase 1 and B to A on phase 2
let back_off_2 = t_from + t_on_value + delay_s2_value + edge_value/2
let back_off_4 = t_from + t_on_value + delay_s4_value + edge_value/2
let back_on_1 = on_s2 - delay_s2_value + delay_s1_value
let back_on_3 = on_s2 - delay_s2_value + delay_s3_value
meas tran back_down_2 when other_s2=0.5 fall=1 td=$&back_off_2
meas tran back_down_4 when other_s4=0.5 fall=1 td=$&back_off_4
meas tran back_up_1 when other_s1=0.5 rise=1 td=$&back_on_1
meas tran back_up_3 when other_s3=0.5 rise=1 td=$&back_on_3
let dead_top_ns = 1e9*min(up_s2 - down_s1, back_up_1 - back_down_2)
let dead_bottom_ns = 1e9*min(up_s4 - down_s3, back_up_3 - back_down_4)
echo "dead_top_ns = $&dead_top_ns"
echo "dead_bottom_ns = $&dead_bottom_ns"

* bootstraps shared with their gates as state A ends, refilled as state B ends
let boot_s1 = v(bs1_1) - v(ct1)
let boot_s3 = v(bs3_1) - v(cb1)
let t_shared = t_from + t_on_value - edge_value
let t_refilled = t_from + 2*t_on_value + t_off_value - refill_before_value - edge_value
meas tran boot_s1_v find boot_s1 at=$&t_shared
meas tran boot_s3_v find boot_s3 at=$&t_shared
meas tran rail_s1 find v(bs3_2) at=$&t_refilled
meas tran rail_s3 find v(vin) at=$&t_refilled
meas tran top_s1 find v(bs1_1) at=$&t_refilled
meas tran top_s3 find v(bs3_1) at=$&t_refilled
let refill_drop_s1_mv = 1000*(rail_s1 - top_s1)
let refill_drop_s3_mv = 1000*(rail_s3 - top_s3)
let boot_all = max(max(boot_s1, boot_s3), max(v(bs1_2) - v(ct2), v(bs3_2) - v(cb2)))
meas tran boot_max_v max boot_all from=$&t_from to=$&t_stop
echo "boot_s1_v = $&boot_s1_v"
echo "boot_s3_v = $&boot_s3_v"
echo "refill_drop_s1_mv = $&refill_drop_s1_mv"
echo "refill_drop_s3_mv = $&refill_drop_s3_mv"
echo "boot_max_v = $&boot_max_v"

* supply charge of each driver per turn-on, from VQ and VDRV or back at its low side
meas tran charge_s1 integ i(vdq1) from=$&t_from to=$&t_stop
meas tran charge_s2 integ i(vdout1) from=$&t_from to=$&t_stop
meas tran charge_s3 integ i(vdcb1) from=$&t_from to=$&t_stop
meas tran charge_s4 integ i(vddrv1) from=$&t_from to=$&t_stop
let supply_s1_pc = 1e12*charge_s1/measure_value
let supply_s2_pc = 1e12*charge_s2/measure_value
let supply_s3_pc = 1e12*charge_s3/measure_value
let supply_s4_pc = 1e12*charge_s4/measure_value

* Count an idle wide segment's gate current out of its switch's gate charge. The driver
* holds that gate while CB swings, and the current it passes nets out over a period.
let t_a = t_from
let t_a_end = t_from + t_on_value
let t_b = t_a_end + t_off_value
let t_b_end = t_b + t_on_value
let i_s1 = i(vg11) + wide_value*i(vg11w)
let i_s2 = i(vg12) + wide_value*i(vg12w)
let i_s3 = i(vg13) + wide_value*i(vg13w)
let i_s4 = i(vg14) + wide_value*i(vg14w)
meas tran gate_s1 integ i_s1 from=$&t_a to=$&t_a_end
meas tran gate_s3 integ i_s3 from=$&t_a to=$&t_a_end
meas tran gate_s2 integ i_s2 from=$&t_b to=$&t_b_end
meas tran gate_s4 integ i_s4 from=$&t_b to=$&t_b_end
let gate_s1_pc = 1e12*gate_s1
let gate_s2_pc = 1e12*gate_s2
let gate_s3_pc = 1e12*gate_s3
let gate_s4_pc = 1e12*gate_s4
let overhead_s1_pct = 100*(supply_s1_pc - gate_s1_pc)/gate_s1_pc
let overhead_s2_pct = 100*(supply_s2_pc - gate_s2_pc)/gate_s2_pc
let overhead_s3_pct = 100*(supply_s3_pc - gate_s3_pc)/gate_s3_pc
let overhead_s4_pct = 100*(supply_s4_pc - gate_s4_pc)/gate_s4_pc
echo "supply_s1_pc = $&supply_s1_pc"
echo "supply_s2_pc = $&supply_s2_pc"
echo "supply_s3_pc = $&supply_s3_pc"
echo "supply_s4_pc = $&supply_s4_pc"
echo "gate_s1_pc = $&gate_s1_pc"
echo "gate_s2_pc = $&gate_s2_pc"
echo "gate_s3_pc = $&gate_s3_pc"
echo "gate_s4_pc = $&gate_s4_pc"
echo "overhead_s1_pct = $&overhead_s1_pct"
echo "overhead_s2_pct = $&overhead_s2_pct"
echo "overhead_s3_pct = $&overhead_s3_pct"
echo "overhead_s4_pct = $&overhead_s4_pct"

* output and efficiency, a coulomb of VDRV at the cost of one of VIN, and the input power
* beyond the ideal 2:1 converter's
meas tran vout_mean avg v(vout) from=$&t_from to=$&t_stop
meas tran vout_max max v(vout) from=$&t_from to=$&t_stop
meas tran vout_min min v(vout) from=$&t_from to=$&t_stop
meas tran i_vin avg i(vin) from=$&t_from to=$&t_stop
meas tran i_vdrv avg i(vdrv) from=$&t_from to=$&t_stop
let vout_v = vout_mean
let ripple_mv = 1000*(vout_max - vout_min)
let p_in_uw = -1e6*vdd_value*(i_vin + i_vdrv)
let p_out_uw = 1e6*iload_value*vout_mean
let p_switching_uw = p_in_uw - 1e6*vdd_value*iload_value/2
let efficiency_pct = 100*p_out_uw/p_in_uw
let efficiency_control_pct = 100*p_out_uw/(p_in_uw + 100)
echo "vout_v = $&vout_v"
echo "ripple_mv = $&ripple_mv"
echo "p_in_uw = $&p_in_uw"
echo "p_switching_uw = $&p_switching_uw"
echo "efficiency_pct = $&efficiency_pct"
echo "efficiency_control_pct = $&efficiency_control_pct"
if t_off_value < 1.001*t_dead_value
  let vout_dead_v = vout_mean
  echo "vout_dead_v = $&vout_dead_v"
end

* excursion of the flying pair
meas tran ct1_max max v(ct1) from=$&t_from to=$&t_stop
meas tran ct2_max max v(ct2) from=$&t_from to=$&t_stop
meas tran cb1_min min v(cb1) from=$&t_from to=$&t_stop
meas tran cb2_min min v(cb2) from=$&t_from to=$&t_stop
let ct_above_vin_v = max(ct1_max, ct2_max) - vdd_value
let cb_min_v = min(cb1_min, cb2_min)
echo "ct_above_vin_v = $&ct_above_vin_v"
echo "cb_min_v = $&cb_min_v"

* charge through the switches while the pair floats, from the last gate of a state below
* 10 % to the first of the next above it, after A on phase 1 and after B on phase 2
meas tran low_s1 when level_s1=0.1 fall=1 td=$&on_s1
meas tran low_s3 when level_s3=0.1 fall=1 td=$&on_s3
meas tran high_s2 when level_s2=0.1 rise=1 td=$&on_s2
meas tran high_s4 when level_s4=0.1 rise=1 td=$&on_s4
meas tran other_low_s2 when other_s2=0.1 fall=1 td=$&back_off_2
meas tran other_low_s4 when other_s4=0.1 fall=1 td=$&back_off_4
meas tran other_high_s1 when other_s1=0.1 rise=1 td=$&back_on_1
meas tran other_high_s3 when other_s3=0.1 rise=1 td=$&back_on_3
let float_a_from = max(low_s1, low_s3)
let float_a_to = min(high_s2, high_s4)
let float_b_from = max(other_low_s2, other_low_s4)
let float_b_to = min(other_high_s1, other_high_s3)
let float_a_ns = 1e9*(float_a_to - float_a_from)
let float_b_ns = 1e9*(float_b_to - float_b_from)
echo "float_a_ns = $&float_a_ns"
echo "float_b_ns = $&float_b_ns"
let float_a_vin_pc = 0
let float_a_vout_pc = 0
let float_a_vss_pc = 0
let float_b_vin_pc = 0
let float_b_vout_pc = 0
let float_b_vss_pc = 0
if float_a_ns > 0
  meas tran float_a_vin integ i(vpin1) from=$&float_a_from to=$&float_a_to
  meas tran float_a_vout integ i(vpout1) from=$&float_a_from to=$&float_a_to
  meas tran float_a_vss integ i(vpss1) from=$&float_a_from to=$&float_a_to
  let float_a_vin_pc = -1e12*float_a_vin
  let float_a_vout_pc = 1e12*float_a_vout
  let float_a_vss_pc = 1e12*float_a_vss
end
if float_b_ns > 0
  meas tran float_b_vin integ i(vpin2) from=$&float_b_from to=$&float_b_to
  meas tran float_b_vout integ i(vpout2) from=$&float_b_from to=$&float_b_to
  meas tran float_b_vss integ i(vpss2) from=$&float_b_from to=$&float_b_to
  let float_b_vin_pc = -1e12*float_b_vin
  let float_b_vout_pc = 1e12*float_b_vout
  let float_b_vss_pc = 1e12*float_b_vss
end
echo "float_a_vin_pc = $&float_a_vin_pc"
echo "float_a_vout_pc = $&float_a_vout_pc"
echo "float_a_vss_pc = $&float_a_vss_pc"
echo "float_b_vin_pc = $&float_b_vin_pc"
echo "float_b_vout_pc = $&float_b_vout_pc"
echo "float_b_vss_pc = $&float_b_vss_pc"

* charge through S1 while S2 is on and through S4 while S3 is on, both gates above 10 %
let overlap_top_pc = 0
let overlap_bottom_pc = 0
if low_s1 > high_s2
  meas tran overlap_a_top integ i(vpin1) from=$&high_s2 to=$&low_s1
  let overlap_top_pc = overlap_top_pc + 1e12*overlap_a_top
end
if other_low_s2 > other_high_s1
  meas tran overlap_b_top integ i(vpin2) from=$&other_high_s1 to=$&other_low_s2
  let overlap_top_pc = overlap_top_pc + 1e12*overlap_b_top
end
if low_s3 > high_s4
  meas tran overlap_a_bottom integ i(vpss1) from=$&high_s4 to=$&low_s3
  let overlap_bottom_pc = overlap_bottom_pc + 1e12*overlap_a_bottom
end
if other_low_s4 > other_high_s3
  meas tran overlap_b_bottom integ i(vpss2) from=$&other_high_s3 to=$&other_low_s4
  let overlap_bottom_pc = overlap_bottom_pc + 1e12*overlap_b_bottom
end
echo "overlap_top_pc = $&overlap_top_pc"
echo "overlap_bottom_pc = $&overlap_bottom_pc"
.endc

.end
