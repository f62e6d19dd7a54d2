lunt_ota with lunt_cmfb in closed loop with ideal feedback resistors: supply, gain, bandwidth, loop, noise
* The harness replaces "* lunt:corner" with the corner's models and parameters, each ".include CELL.spice" with
* the netlist under test, "* lunt:code" with ".param ra=... rf=... cf=..." for one code (the input and feedback
* resistance of each side and the feedback capacitor from each output to its OTA input), and "* lunt:ideal" with
* "let gain_ideal_db = ..." (20 log10 (rf / ra)).
* Loop probe (Middlebrook's double injection, both halves in opposite phase): Vinj_p and Vinj_n in series from the
* loaded outputs outp, outn to the OTA's outputs o_p, o_n; Iinj_p, Iinj_n into outp, outn.
* Tv = -v(o_p, o_n) / v(outp, outn); Ti = i(Vinj) / (1 - i(Vinj)); T = (Tv Ti - 1) / (Tv + Ti + 2).

* lunt:corner
* lunt:code
.include lunt_ota.spice
.include lunt_cmfb.spice

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vcm}
Vin_p sigp vcm dc 0 ac 0.5
Vin_n sign vcm dc 0 ac -0.5

Ra_p sigp inn {ra}
Ra_n sign inp {ra}
Rf_p outp inn {rf}
Rf_n outn inp {rf}
Cf_p outp inn {cf}
Cf_n outn inp {cf}
Cl_p outp 0 {cload}
Cl_n outn 0 {cload}

xota inp inn o_p o_n cmc iref vdd 0 lunt_ota
xcmfb outp outn vcm cmc iref vdd 0 lunt_cmfb
Vinj_p outp o_p dc 0 ac 0
Vinj_n outn o_n dc 0 ac 0
Iinj_p 0 outp dc 0 ac 0
Iinj_n 0 outn dc 0 ac 0

.control
set num_threads=1
option reltol=1e-5
op
let idd_ua = -i(Vdd)*1e6
let vocm_v = (v(outp) + v(outn))/2
print idd_ua vocm_v

* closed-loop gain, its error against rf/ra at 100 kHz, and the bandwidth
ac dec 40 1k 1g
let g = v(outn, outp)
let gdb = db(g)
meas ac g100_db find gdb at=100k
* lunt:ideal
let gerr_db = g100_db - gain_ideal_db
meas ac bw when gdb=g100_db-3 fall=1
let bw_mhz = bw/1e6
let a = v(o_p, o_n)/v(inp, inn)
let adb = db(a)
meas ac a0_db find adb at=1k
meas ac gbw when adb=0 fall=1
let a0 = 10^(a0_db/20)
let gbw_mhz = gbw/1e6
print gerr_db bw_mhz a0 gbw_mhz

* loop gain by double injection
alter Vin_p acmag=0
alter Vin_n acmag=0
alter Vinj_p acmag=0.5
alter Vinj_n acmag=-0.5
ac dec 40 1k 1g
let tv = -v(o_p, o_n)/v(outp, outn)
alter Vinj_p acmag=0
alter Vinj_n acmag=0
alter Iinj_p acmag=0.5
alter Iinj_n acmag=-0.5
ac dec 40 1k 1g
let ti = (i(Vinj_p) - i(Vinj_n))/(1 - (i(Vinj_p) - i(Vinj_n)))
let t = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac loop_ugf when tdb=0 fall=1
meas ac loop_ph find tph when tdb=0 fall=1
let loop_ugf_mhz = loop_ugf/1e6
let pm_deg = 180 + loop_ph
print loop_ugf_mhz pm_deg

* input-referred noise at 100 kHz, differential
alter Iinj_p acmag=0
alter Iinj_n acmag=0
alter Vin_p acmag=1
alter Vin_n acmag=0
* ten points a decade from 10 kHz: point 10 is 100 kHz; ngspice's noise spectra are in V/rtHz
noise v(outn, outp) Vin_p dec 10 10k 1meg
setplot previous
let vn_in_nv = inoise_spectrum[10]*1e9
let noise_f_khz = frequency[10]/1e3
print vn_in_nv noise_f_khz
.endc
.end
