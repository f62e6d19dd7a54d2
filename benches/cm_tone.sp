lunt_ota with lunt_cmfb at code 8 under the thd row's tone: output common mode, THD and swing
* The input amplitude gives 0.8 Vppd at the outputs at code 8's 24 dB of the gain law, so the cells' gain error
* against 24 dB moves the swing by as much. The harness replaces "* lunt:corner" with the corner's models and
* parameters, each ".include CELL.spice" with the netlist under test, and "* lunt:code" with ".param ra=... rf=..."
* (code 8's input and feedback resistance).

* lunt:corner
* lunt:code
.include lunt_ota.spice
.include lunt_cmfb.spice

.param ftone=100k vod_peak=0.4 gain_db=24
.param vin_peak={vod_peak/pow(10, gain_db/20)}
.csparam ftone={ftone}
.csparam settled={5/ftone}
.csparam ended={15/ftone}

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vcm}
Vin_p sigp vcm dc 0 sin(0 {vin_peak/2} {ftone})
Vin_n sign vcm dc 0 sin(0 {-vin_peak/2} {ftone})

Ra_p sigp inn {ra}
Ra_n sign inp {ra}
Rf_p outp inn {rf}
Rf_n outn inp {rf}
Cl_p outp 0 {cload}
Cl_n outn 0 {cload}

xota inp inn outp outn cmc iref vdd 0 lunt_ota
xcmfb outp outn vcm cmc iref vdd 0 lunt_cmfb

.control
set num_threads=1

* at rest
op
let vocm_rest_v = (v(outp) + v(outn))/2
print vocm_rest_v

* the tone
* the maximum step of 10 ns keeps about 15 000 time points; twice that is a run gone wrong
stop after 30000
tran 97.65625n $&ended 0 10n

* second method: ngspice's fourier on the same run, harmonics 2 to 5 over the last period
set nfreqs=6
set fourgridsize=1024
fourier $&ftone v(outp,outn)
let thd_fourier_dbc = 20*log10(thd11/100)

* output common mode and swing over the recorded periods
let vocm = (v(outp) + v(outn))/2
let vd = v(outp) - v(outn)
meas tran vocm_tone_v avg vocm from=$&settled to=$&ended
meas tran vdiff_pp_v pp vd from=$&settled to=$&ended

* harmonics 1 to 5 from the integrals of v*cos and v*sin over the ten recorded periods
let w = 2*pi*ftone*time
let c1 = vd*cos(w)
let s1 = vd*sin(w)
let c2 = vd*cos(2*w)
let s2 = vd*sin(2*w)
let c3 = vd*cos(3*w)
let s3 = vd*sin(3*w)
let c4 = vd*cos(4*w)
let s4 = vd*sin(4*w)
let c5 = vd*cos(5*w)
let s5 = vd*sin(5*w)
meas tran ic1 integ c1 from=$&settled to=$&ended
meas tran is1 integ s1 from=$&settled to=$&ended
meas tran ic2 integ c2 from=$&settled to=$&ended
meas tran is2 integ s2 from=$&settled to=$&ended
meas tran ic3 integ c3 from=$&settled to=$&ended
meas tran is3 integ s3 from=$&settled to=$&ended
meas tran ic4 integ c4 from=$&settled to=$&ended
meas tran is4 integ s4 from=$&settled to=$&ended
meas tran ic5 integ c5 from=$&settled to=$&ended
meas tran is5 integ s5 from=$&settled to=$&ended
let fundamental = ic1^2 + is1^2
let harmonics = ic2^2 + is2^2 + ic3^2 + is3^2 + ic4^2 + is4^2 + ic5^2 + is5^2
let thd_dbc = 10*log10(harmonics/fundamental)
print vocm_tone_v vdiff_pp_v thd_dbc thd_fourier_dbc
.endc
.end
