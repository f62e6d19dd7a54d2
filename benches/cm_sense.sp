lunt_cmfb with driven outputs at DC: slope of cmc against the output common mode at balance and at the peak swing
* lunt_ota is here only for its bias diode on iref, which lunt_cmfb's tails mirror: lunt_cmfb has no diode of its
* own on iref, and with iref on gates alone the node finds no operating point. lunt_ota's cmc port adds only gates
* to cmc, so lunt_cmfb's own diode sets it. The ratio is the least of slope_p / slope_0 and slope_n / slope_0 rather
* than of their magnitudes, so that a slope whose sign turns at the peak gives a negative ratio.
* The harness replaces "* lunt:corner" and each ".include CELL.spice" line.

* lunt:corner
.include lunt_ota.spice
.include lunt_cmfb.spice

* outp = vcm + vd/2 + e, outn = vcm - vd/2 + e; vd_peak is the thd row's 0.8 Vppd at its peak
.param vd_peak=0.4
.csparam vd_half={vd_peak/2}
.csparam vd_nhalf={-vd_peak/2}

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vcm}
Ve ecm vcm dc 0
Vd_p outp ecm dc 0
Vd_n ecm outn dc 0

xcmfb outp outn vcm cmc iref vdd 0 lunt_cmfb
xbias vcm vcm bias_outp bias_outn cmc iref vdd 0 lunt_ota

.control
set num_threads=1

* e from -5 mV to +5 mV at balance, then with outp above outn by vd_peak, then below
dc Ve -5m 5m 5m
alter Vd_p dc=$&vd_half
alter Vd_n dc=$&vd_half
dc Ve -5m 5m 5m
alter Vd_p dc=$&vd_nhalf
alter Vd_n dc=$&vd_nhalf
dc Ve -5m 5m 5m

* slopes at e = 0, each sweep in its own plot
let slope_0 = (dc1.cmc[2] - dc1.cmc[0])/(dc1.ecm[2] - dc1.ecm[0])
let slope_p = (dc2.cmc[2] - dc2.cmc[0])/(dc2.ecm[2] - dc2.ecm[0])
let slope_n = (dc3.cmc[2] - dc3.cmc[0])/(dc3.ecm[2] - dc3.ecm[0])

* the least of the two against balance
let ratio_p = slope_p/slope_0
let ratio_n = slope_n/slope_0
let sense_slope_ratio = ratio_p
if ratio_n lt ratio_p
  let sense_slope_ratio = ratio_n
end
print slope_0 slope_p slope_n sense_slope_ratio
.endc
.end
