lunt_ota with lunt_cmfb: common-mode loop gain by double injection, and a common-mode step
* lunt_vga's closed loop at maximum gain (gain 15.85) with ideal resistors. Probe (Middlebrook's double
* injection): Vinj in series from lunt_cmfb's output cmc_fb to lunt_ota's input cmc_ota, Iinj into cmc_ota.
* Voltage injection: Tv = -v(cmc_fb)/v(cmc_ota); current injection: Ti = i(Vinj)/(1 - i(Vinj)); loop gain
* T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for a negative-feedback loop. Phase margin = 180 deg
* + the phase of T where |T| falls through 1. The step is 10 mV on lunt_cmfb's vcm input at 1 us.
* The harness replaces "* lunt:corner" with the corner's models and parameters and each
* ".include CELL.spice" with the netlist under test (extracted or schematic).

* lunt:corner
.include lunt_ota.spice
.include lunt_cmfb.spice

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vcm}
Vcmref vcmref 0 dc {vcm} pwl(0 {vcm} 1u {vcm} 1.002u {vcm + 0.01})

Rin_p vcm inn 4k
Rin_n vcm inp 4k
Rf_p outp inn 63.4k
Rf_n outn inp 63.4k
Cl_p outp 0 {cload}
Cl_n outn 0 {cload}

xota inp inn outp outn cmc_ota iref vdd 0 lunt_ota
xcmfb outp outn vcmref cmc_fb iref vdd 0 lunt_cmfb
Vinj cmc_ota cmc_fb dc 0 ac 0
Iinj 0 cmc_ota dc 0 ac 0

.control
set num_threads=1
option reltol=1e-5
op
let vocm_v = (v(outp) + v(outn))/2
let vcmc_v = v(cmc_ota)
let idd_total_ua = -i(Vdd)*1e6
print vocm_v vcmc_v idd_total_ua
alter Vinj acmag=1
alter Iinj acmag=0
ac dec 50 10k 1g
let tv = -v(cmc_fb)/v(cmc_ota)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 50 10k 1g
let ti = i(Vinj)/(1 - i(Vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cm_t0_db find tdb at=10k
let tre = real(t)
meas ac cm_t0_re find tre at=10k
meas ac cm_ugf when tdb=0 fall=1
meas ac cm_ph find tph when tdb=0 fall=1
let cm_ugf_mhz = cm_ugf/1e6
let cm_pm_deg = 180 + cm_ph
* meas prints the loop gain at 10 kHz. A second print of it would differ in its digits when negative,
* and the harness refuses a name printed with two values.
print cm_ugf_mhz cm_pm_deg
* The count bounds the transient: a normal run keeps about 3000 time points at every corner.
stop after 30000
tran 1n 3u
let vocm_t = (v(outp) + v(outn))/2
meas tran cm_before find vocm_t at=0.95u
meas tran cm_after find vocm_t at=2.95u
meas tran cm_peak max vocm_t from=1u to=2.95u
let cm_os_pct = 100*(cm_peak - cm_after)/(cm_after - cm_before)
let cm_step_mv = 1000*(cm_after - cm_before)
print cm_step_mv cm_os_pct
.endc
.end
