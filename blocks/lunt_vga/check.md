<!-- written by lunt check; do not edit -->
# lunt check: the sizer's predictions against simulation

Command: bin/lunt check build/lunt_vga/sizes.json build/check --netlists both

Commit: 7a08f11

lunt_ota and lunt_cmfb at code 8 with ideal resistors of the taps' resistance at tt (R_a 1297.5 ohm, R_f 21608.0 ohm), through signoff sim at tt, ss_hot, ff_cold (tt, the sizing log's binding corners of the input noise and of the GBW, and where those are one corner the corner of the greatest GBW). The GBW is |A| f at 3 MHz, A read at lunt_ota's pins; the noise is input-referred at 100 kHz. Device currents are read on the schematic netlists only, since an extracted netlist does not keep the device names; the extracted netlists give the cells' supply currents. The limit is 15 %.

| figure | corner | netlist | predicted | simulated | ratio | result |
|---|---|---|---|---|---|---|
| gbw_mhz | tt | schematic | 146.6 | 145.3 | 0.9911 | pass |
| vn_in_nv | tt | schematic | 11.67 | 12.14 | 1.0399 | pass |
| idd_total_ua | tt | schematic | 1051 | 1071 | 1.0192 | pass |
| idd_ota_ua | tt | schematic | 910.9 | 930.3 | 1.0213 | pass |
| idd_cmfb_ua | tt | schematic | 129.7 | 130.5 | 1.0063 | pass |
| ota_m1_ua | tt | schematic | 158.2 | 158.1 | 0.9997 | pass |
| ota_m2_ua | tt | schematic | 158.2 | 158.1 | 0.9997 | pass |
| ota_m3_ua | tt | schematic | 158.2 | 158.1 | 0.9997 | pass |
| ota_m4_ua | tt | schematic | 158.2 | 158.1 | 0.9997 | pass |
| ota_m5_ua | tt | schematic | 316.3 | 316.2 | 0.9997 | pass |
| ota_m6_ua | tt | schematic | 297.3 | 307 | 1.0327 | pass |
| ota_m7_ua | tt | schematic | 297.3 | 307 | 1.0327 | pass |
| ota_m8_ua | tt | schematic | 297.3 | 307.2 | 1.0332 | pass |
| ota_m9_ua | tt | schematic | 297.3 | 307.2 | 1.0332 | pass |
| ota_m10_ua | tt | schematic | 10 | 10 | 1.0000 | pass |
| cmfb_m1_ua | tt | schematic | 129.7 | 130.5 | 1.0063 | pass |
| cmfb_m2_ua | tt | schematic | 64.85 | 63.81 | 0.9839 | pass |
| cmfb_m3_ua | tt | schematic | 64.85 | 66.71 | 1.0286 | pass |
| cmfb_m4_ua | tt | schematic | 64.85 | 63.81 | 0.9839 | pass |
| cmfb_m5_ua | tt | schematic | 64.85 | 66.71 | 1.0286 | pass |
| gbw_mhz | ss_hot | schematic | 92.22 | 91.67 | 0.9941 | pass |
| vn_in_nv | ss_hot | schematic | 15.24 | 15.91 | 1.0442 | pass |
| idd_total_ua | ss_hot | schematic | 951.2 | 970 | 1.0198 | pass |
| idd_ota_ua | ss_hot | schematic | 824.2 | 841.9 | 1.0215 | pass |
| idd_cmfb_ua | ss_hot | schematic | 118 | 119.2 | 1.0096 | pass |
| ota_m1_ua | ss_hot | schematic | 145.7 | 145.7 | 0.9998 | pass |
| ota_m2_ua | ss_hot | schematic | 145.7 | 145.7 | 0.9998 | pass |
| ota_m3_ua | ss_hot | schematic | 145.7 | 145.7 | 0.9998 | pass |
| ota_m4_ua | ss_hot | schematic | 145.7 | 145.7 | 0.9998 | pass |
| ota_m5_ua | ss_hot | schematic | 291.4 | 291.3 | 0.9998 | pass |
| ota_m6_ua | ss_hot | schematic | 266.4 | 275.3 | 1.0333 | pass |
| ota_m7_ua | ss_hot | schematic | 266.4 | 275.3 | 1.0333 | pass |
| ota_m8_ua | ss_hot | schematic | 266.4 | 275.4 | 1.0337 | pass |
| ota_m9_ua | ss_hot | schematic | 266.4 | 275.4 | 1.0337 | pass |
| ota_m10_ua | ss_hot | schematic | 9 | 9 | 1.0000 | pass |
| cmfb_m1_ua | ss_hot | schematic | 118 | 119.2 | 1.0096 | pass |
| cmfb_m2_ua | ss_hot | schematic | 59.02 | 58.83 | 0.9968 | pass |
| cmfb_m3_ua | ss_hot | schematic | 59.02 | 60.34 | 1.0224 | pass |
| cmfb_m4_ua | ss_hot | schematic | 59.02 | 58.83 | 0.9968 | pass |
| cmfb_m5_ua | ss_hot | schematic | 59.02 | 60.34 | 1.0224 | pass |
| gbw_mhz | ff_cold | schematic | 224.9 | 222.6 | 0.9899 | pass |
| vn_in_nv | ff_cold | schematic | 9.312 | 9.642 | 1.0354 | pass |
| idd_total_ua | ff_cold | schematic | 1166 | 1191 | 1.0212 | pass |
| idd_ota_ua | ff_cold | schematic | 1010 | 1034 | 1.0240 | pass |
| idd_cmfb_ua | ff_cold | schematic | 145 | 145.5 | 1.0033 | pass |
| ota_m1_ua | ff_cold | schematic | 175 | 175 | 0.9995 | pass |
| ota_m2_ua | ff_cold | schematic | 175 | 175 | 0.9995 | pass |
| ota_m3_ua | ff_cold | schematic | 175 | 175 | 0.9995 | pass |
| ota_m4_ua | ff_cold | schematic | 175 | 175 | 0.9995 | pass |
| ota_m5_ua | ff_cold | schematic | 350.1 | 349.9 | 0.9995 | pass |
| ota_m6_ua | ff_cold | schematic | 330 | 342.2 | 1.0369 | pass |
| ota_m7_ua | ff_cold | schematic | 330 | 342.2 | 1.0369 | pass |
| ota_m8_ua | ff_cold | schematic | 330 | 342.4 | 1.0374 | pass |
| ota_m9_ua | ff_cold | schematic | 330 | 342.4 | 1.0374 | pass |
| ota_m10_ua | ff_cold | schematic | 11 | 11 | 1.0000 | pass |
| cmfb_m1_ua | ff_cold | schematic | 145 | 145.5 | 1.0033 | pass |
| cmfb_m2_ua | ff_cold | schematic | 72.5 | 70.6 | 0.9738 | pass |
| cmfb_m3_ua | ff_cold | schematic | 72.5 | 74.87 | 1.0328 | pass |
| cmfb_m4_ua | ff_cold | schematic | 72.5 | 70.6 | 0.9738 | pass |
| cmfb_m5_ua | ff_cold | schematic | 72.5 | 74.87 | 1.0328 | pass |
| gbw_mhz | tt | extracted | 146.6 | 144.5 | 0.9857 | pass |
| vn_in_nv | tt | extracted | 11.67 | 12.14 | 1.0399 | pass |
| idd_total_ua | tt | extracted | 1051 | 1071 | 1.0192 | pass |
| idd_ota_ua | tt | extracted | 910.9 | 930.3 | 1.0213 | pass |
| idd_cmfb_ua | tt | extracted | 129.7 | 130.5 | 1.0063 | pass |
| gbw_mhz | ss_hot | extracted | 92.22 | 91.17 | 0.9885 | pass |
| vn_in_nv | ss_hot | extracted | 15.24 | 15.91 | 1.0442 | pass |
| idd_total_ua | ss_hot | extracted | 951.2 | 970 | 1.0198 | pass |
| idd_ota_ua | ss_hot | extracted | 824.2 | 841.9 | 1.0215 | pass |
| idd_cmfb_ua | ss_hot | extracted | 118 | 119.2 | 1.0096 | pass |
| gbw_mhz | ff_cold | extracted | 224.9 | 221.4 | 0.9845 | pass |
| vn_in_nv | ff_cold | extracted | 9.312 | 9.642 | 1.0354 | pass |
| idd_total_ua | ff_cold | extracted | 1166 | 1191 | 1.0212 | pass |
| idd_ota_ua | ff_cold | extracted | 1010 | 1034 | 1.0240 | pass |
| idd_cmfb_ua | ff_cold | extracted | 145 | 145.5 | 1.0033 | pass |

75 of 75 figures within 15 %.
