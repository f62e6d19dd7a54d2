lunt_ota with lunt_cmfb: common-mode loop gain through a replica load
* The circuit is that of benches/cm_loop.sp. Lbreak closes the loop at DC only, and Vdrive drives lunt_ota's
* cmc input cmc_ota through Cdrive. lunt_cmfb's output cmc_fb drives the cmc input of xreplica, a second
* lunt_ota with its own resistors, loads and iref source, so that cmc_fb carries the closed loop's load.
* Loop gain T = -v(cmc_fb)/v(cmc_ota). Phase margin = 180 deg + the phase of T where |T| falls through 1.
* The harness replaces "* lunt:corner" with the corner's models and parameters and each
* ".include CELL.spice" with the netlist under test.

* lunt:corner
.include lunt_ota.spice
.include lunt_cmfb.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* main amplifier
Vdd_ota vdd vdd_ota 0
Iref vdd iref {iref}
Rin_p vcm inn 4k
Rin_n vcm inp 4k
Rf_p outp inn 63.4k
Rf_n outn inp 63.4k
Cl_p outp 0 {cload}
Cl_n outn 0 {cload}
xota inp inn outp outn cmc_ota iref vdd_ota 0 lunt_ota
xcmfb outp outn vcm cmc_fb iref vdd 0 lunt_cmfb

* loop break at cmc
* Lbreak is 6e10 ohm at 10 kHz against a few kohm at cmc_fb, and Lbreak with Cdrive resonates at 0.16 mHz.
Lbreak cmc_fb cmc_ota 1e6
Cdrive cmc_ota drive 1
Vdrive drive 0 dc 0 ac 1

* replica load
* The replica's cmc input takes cmc_fb through Creplica for AC and its DC from a lunt_cmfb of its own through
* Lreplica. With its common-mode loop open, a bias microvolts off drives the replica's outputs toward a rail.
Vdd_replica vdd vdd_replica 0
Iref_replica vdd iref_replica {iref}
Rin_p_replica vcm inn_replica 4k
Rin_n_replica vcm inp_replica 4k
Rf_p_replica outp_replica inn_replica 63.4k
Rf_n_replica outn_replica inp_replica 63.4k
Cl_p_replica outp_replica 0 {cload}
Cl_n_replica outn_replica 0 {cload}
xreplica inp_replica inn_replica outp_replica outn_replica cmc_replica iref_replica vdd_replica 0 lunt_ota
xcmfb_replica outp_replica outn_replica vcm cmc_fb_replica iref_replica vdd 0 lunt_cmfb
Creplica cmc_fb cmc_replica 1
Lreplica cmc_fb_replica cmc_replica 1e6

.control
set num_threads=1
option reltol=1e-5
op
let vocm_v = (v(outp) + v(outn))/2
let replica_vocm_v = (v(outp_replica) + v(outn_replica))/2
let vcmc_v = v(cmc_ota)
let replica_vcmc_v = v(cmc_replica)
let ota_idd_ua = i(Vdd_ota)*1e6
let replica_idd_ua = i(Vdd_replica)*1e6
print vocm_v replica_vocm_v vcmc_v replica_vcmc_v ota_idd_ua replica_idd_ua
ac dec 50 10k 1g
let t = -v(cmc_fb)/v(cmc_ota)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac rep_t0_db find tdb at=10k
meas ac rep_ugf when tdb=0 fall=1
meas ac rep_ph find tph when tdb=0 fall=1
let rep_ugf_mhz = rep_ugf/1e6
let rep_pm_deg = 180 + rep_ph
* meas prints the loop gain at 10 kHz. A second print of it would differ in its digits when negative,
* and the harness refuses a name printed with two values.
print rep_ugf_mhz rep_pm_deg
.endc
.end
