lapwing regulator: VDDS trip points on a slow rising and falling ramp
* Defaults for a run by hand. signoff appends the corner's own .param lines, which win.
.param vddd=1.2
.param v_low=1.15 v_high=1.23 t_start=40n slope=0.4meg

* SUPPLIES AND REFERENCE
vvddd vddd_pin 0 {vddd}
rvddd vddd_pin vddd 1
cvddd vddd 0 20p                         ; on-chip decoupling
.include "benches/reference.inc"
xref vddd 0 vref ibias chip_reference

* VDDS RAMP
* 2 mV per comparison, up and back down, so each trip point is found to within 2 mV
vvdds vdds_src 0 pwl(0 {v_low} {t_start} {v_low} {t_start+(v_high-v_low)/slope} {v_high}
+ {t_start+2*(v_high-v_low)/slope} {v_low})
rvdds vdds_src vdds 100
cvdds vdds 0 12p                         ; the pump's hold capacitor

* LOGIC OUTPUTS
* PD released at 5 ns, REG_CLK in every low half-period from 15 ns, as the logic drives
* them before the first conversion
vpd pd_src 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
xbpd pd pd_src vddd 0 sg13g2_buf_2
vreg reg_src 0 pulse(0 {vddd} 15n 50p 50p 2.45n 5n)
xbreg reg_clk reg_src vddd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xreg vddd 0 vdds vref reg_clk pd vdds_high lapwing_regulator
cload vdds_high 0 8f                     ; flop D pin and wire

.save v(vdds) v(vdds_high) v(vddd)
.control
tran 100p 440n
let half = mean(v(vddd)) / 2

* FIRST DECISION OF EACH SIGN
* The ramp turns at 240 ns. The control section cannot read .param values, so the times
* are written out here.
meas tran t_high when v(vdds_high)=$&half rise=1 from=40n
meas tran t_low when v(vdds_high)=$&half fall=1 from=240n
meas tran trip_v find v(vdds) at=t_high
meas tran trip_fall_v find v(vdds) at=t_low
let hysteresis = (trip_v - trip_fall_v) * 1e3
echo trip_v = $&trip_v
echo trip_fall_v = $&trip_fall_v
echo hysteresis_mv = $&hysteresis

* WINDOW WITH ONE STEP AND ONE DROOP
* A pump edge fires only after a low decision, so VDDS peaks at most one step above the
* highest VDDS that still gives one. The largest step is the wake-up boost's last, a sharing
* ratio of 0.052 on 2 x 0.95 - 1.19 V at ff (37 mV), against 14 mV for a step of the main
* pair while converting. Without a pump edge VDDS can fall to the lowest VDDS
* that still gives a high decision, and one conversion's droop takes it further before the
* next comparison. Either trip point can be the higher, because the kick's slow decay on
* both inputs can give the comparator a little hysteresis of either sign.
let upper = trip_v
if trip_fall_v > trip_v
  let upper = trip_fall_v
end
let lower = trip_v + trip_fall_v - upper
let peak = upper + 0.037
let trough = lower - 0.015
echo vdds_peak_v = $&peak
echo vdds_trough_v = $&trough
.endc

.end
