lunt_ota and lunt_cmfb at code 8: supply currents, the OTA's gain-bandwidth and the input noise
* lunt check's bench (lunt/check.tcl), run through signoff sim at a corner with --at ra=R_a(8) --at rf=R_f(8):
* ideal code-8 resistors, each output loaded by {cload}, a differential source between sigp and sign.
* The OTA's gain-bandwidth is |A| f at 3 MHz, A = v(outp, outn) / v(inp, inn) read at the OTA's own pins in
* the closed loop, where the dominant pole lies far below and the second pole far above. Rlone, a resistor of
* {ra} on a source of its own, is the noise measurement's second method: it must read sqrt(4 k T R).

Vdd vdd 0 {vdd}
* each cell's vdd pin through a 0 V source that measures its current
Vdd_ota vdd vdd_ota 0
Vdd_cmfb vdd vdd_cmfb 0
Iref vdd iref {iref}
Vcm vcm 0 {vcm}
Vsign sign 0 {vcm}
Vsig sigp sign dc 0 ac 1

Rin_p sigp inn {ra}
Rin_n sign inp {ra}
Rf_p outp inn {rf}
Rf_n outn inp {rf}
Cl_p outp 0 {cload}
Cl_n outn 0 {cload}

Vlone lonein 0 dc 0 ac 0
Rlone lonein loneout {ra}
Rlone_load loneout 0 1e15

xota inp inn outp outn cmc iref vdd_ota 0 lunt_ota
xcmfb outp outn vcm cmc iref vdd_cmfb 0 lunt_cmfb

.control
set num_threads=1
op
let idd_total_ua = -i(Vdd)*1e6
let idd_ota_ua = i(Vdd_ota)*1e6
let idd_cmfb_ua = i(Vdd_cmfb)*1e6
let vocm_v = (v(outp) + v(outn))/2
print idd_total_ua idd_ota_ua idd_cmfb_ua vocm_v

ac dec 20 1e4 1e9
let a = v(outp, outn)/v(inp, inn)
let h = v(outp, outn)/v(sigp, sign)
let amag = mag(a)
let hdb = db(h)
meas ac a3 find amag at=3e6
meas ac h100 find hdb at=1e5
let hlevel = h100 - 3.0103
meas ac bw when hdb=hlevel fall=1
let gbw_mhz = a3*3
let bw_mhz = bw/1e6
print gbw_mhz bw_mhz

* one frequency a run; each figure is printed before the next run changes the current plot
noise v(outp, outn) Vsig lin 1 1e5 1e5
let vn_in_nv = inoise_spectrum*1e9
print vn_in_nv
noise v(loneout) Vlone lin 1 1e5 1e5
let lone_nv = inoise_spectrum*1e9
print lone_nv
.endc
.end
