lunt_ota with lunt_cmfb at power-up: vdd ramped from 0 V, outputs starting at 0 V, gain 0 dB (code 0)
* benches/startup.sp prints, at one corner: vocm_v and vod_mv, the output common mode and differential output
* 40 us after vdd and iref have reached their values, and t_settle_us, the time after the ramp's end at which
* the output common mode last entered 0.6 V +- 30 mV (0 if it never left).
*
* Circuit (second review case S1): the gain of code 0 around lunt_ota with equal 33.7 kohm input and feedback
* resistors (ideal, in this test circuit only): with both outputs at 0 V and the inputs at vcm, the OTA's
* inputs sit at vcm / 2. Each output loaded by {cload}. vdd ramps from 0 V to {vdd} in 10 us; iref ramps with
* it (a bias generator follows its supply). Every node starts at 0 V (uic); vcm is present from the start.
* The harness replaces "* lunt:corner" and each ".include CELL.spice" line.

* lunt:corner
.include lunt_ota.spice
.include lunt_cmfb.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Iref vdd iref pwl(0 0 10u {iref})
Vcm vcm 0 {vcm}
Rin_p vcm inn 33.7k
Rin_n vcm inp 33.7k
Rf_p outp inn 33.7k
Rf_n outn inp 33.7k
Cl_p outp 0 {cload}
Cl_n outn 0 {cload}
xota inp inn outp outn cmc iref vdd 0 lunt_ota
xcmfb outp outn vcm cmc iref vdd 0 lunt_cmfb

.control
set num_threads=1
* about 2520 time points at tt, ss_hot and ff_cold; ten times that is a run gone wrong
stop after 25000
tran 20n 50u uic
let vocm = (v(outp) + v(outn))/2
meas tran vocm_v find vocm at=50u
let vd = v(outp) - v(outn)
meas tran vod_v find vd at=50u
let vod_mv = vod_v*1000
let outside = abs(vocm - {vcm}) gt 0.03
meas tran t_last when outside=0.5 cross=last
let t_settle_us = t_last*1e6 - 10
if t_settle_us lt 0
  let t_settle_us = 0
end
print vocm_v vod_mv t_settle_us
.endc
.end
