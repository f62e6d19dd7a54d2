lunt_ota and lunt_cmfb at code 8: each device's drain current
* lunt check's bench for the schematic netlists only (signoff sim --schematic): the device names are the
* schematic's, which an extracted netlist does not keep. The circuit is that of benches/check.sp at DC.

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm vcm 0 {vcm}

Rin_p vcm inn {ra}
Rin_n vcm inp {ra}
Rf_p outp inn {rf}
Rf_n outn inp {rf}

xota inp inn outp outn cmc iref vdd 0 lunt_ota
xcmfb outp outn vcm cmc iref vdd 0 lunt_cmfb

.control
set num_threads=1
op
let ota_m1_ua = @n.xota.xm1.nsg13_lv_nmos[ids]*1e6
let ota_m2_ua = @n.xota.xm2.nsg13_lv_nmos[ids]*1e6
let ota_m3_ua = @n.xota.xm3.nsg13_lv_pmos[ids]*1e6
let ota_m4_ua = @n.xota.xm4.nsg13_lv_pmos[ids]*1e6
let ota_m5_ua = @n.xota.xm5.nsg13_lv_nmos[ids]*1e6
let ota_m6_ua = @n.xota.xm6.nsg13_lv_pmos[ids]*1e6
let ota_m7_ua = @n.xota.xm7.nsg13_lv_pmos[ids]*1e6
let ota_m8_ua = @n.xota.xm8.nsg13_lv_nmos[ids]*1e6
let ota_m9_ua = @n.xota.xm9.nsg13_lv_nmos[ids]*1e6
let ota_m10_ua = @n.xota.xm10.nsg13_lv_nmos[ids]*1e6
let cmfb_m1_ua = @n.xcmfb.xm1.nsg13_lv_nmos[ids]*1e6
let cmfb_m2_ua = @n.xcmfb.xm2.nsg13_lv_nmos[ids]*1e6
let cmfb_m3_ua = @n.xcmfb.xm3.nsg13_lv_nmos[ids]*1e6
let cmfb_m4_ua = @n.xcmfb.xm4.nsg13_lv_pmos[ids]*1e6
let cmfb_m5_ua = @n.xcmfb.xm5.nsg13_lv_pmos[ids]*1e6
print ota_m1_ua ota_m2_ua ota_m3_ua ota_m4_ua ota_m5_ua ota_m6_ua ota_m7_ua ota_m8_ua ota_m9_ua ota_m10_ua
print cmfb_m1_ua cmfb_m2_ua cmfb_m3_ua cmfb_m4_ua cmfb_m5_ua
.endc
.end
