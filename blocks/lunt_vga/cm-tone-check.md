<!-- written by `tclsh benches/cm_tone.tcl build/lunt_vga/sizes.json build/tables build/extracted blocks/lunt_vga/cm-tone-check.md 3`; do not edit -->
# lunt_ota and lunt_cmfb under the thd row's tone against lunt size's predictions

The extracted lunt_ota and lunt_cmfb in the closed loop of benches/cm_tone.sp at code 8, with ideal resistors of its taps' resistance at tt (R_a 1297.5 ohm, R_f 21608.0 ohm), under a 100 kHz tone of 0.8 Vppd at the gain law's 24 dB. The sense's slope ratio comes from lunt_cmfb with driven outputs in benches/cm_sense.sp. Each predicted figure of lunt size stands in brackets beside the simulated one, the THD as its bound; "no prediction" means that the sizes hold none.

Command: tclsh benches/cm_tone.tcl build/lunt_vga/sizes.json build/tables build/extracted blocks/lunt_vga/cm-tone-check.md 3

| corner | vocm_rest_v (V) | vocm_tone_v (V) | thd_dbc (dBc) | sense_slope_ratio | vdiff_pp_v (V) | thd by fourier (dBc) | past a limit |
|---|---|---|---|---|---|---|---|
| tt | 0.5966 | 0.5966 (0.5976) | -72.4 (bound -56.8) | 1.000 (1.000) | 0.7938 | -72.4 | none |
| ss_hot | 0.5975 | 0.5975 (0.5995) | -63.2 (bound -53.6) | 1.000 (1.000) | 0.7699 | -63.2 | none |
| ss_cold | 0.5972 | 0.5972 (0.6010) | -68.2 (bound -55.2) | 1.000 (1.000) | 0.7936 | -68.3 | none |
| ff_hot | 0.5967 | 0.5967 (0.5948) | -73.0 (bound -57.3) | 1.000 (1.000) | 0.7884 | -73.0 | none |
| ff_cold | 0.5963 | 0.5963 (0.5968) | -77.8 (bound -59.6) | 1.000 (1.000) | 0.8078 | -77.8 | none |
| sf | 0.5970 | 0.5970 (0.5987) | -72.7 (bound -56.9) | 1.000 (1.000) | 0.7950 | -72.7 | none |
| fs | 0.5962 | 0.5962 (0.5966) | -72.2 (bound -56.6) | 1.000 (1.000) | 0.7928 | -72.2 | none |

The limits are the output_cm row's 0.57 to 0.63 V for both common modes, the thd row's -60 dBc, and equation 8's sense slope ratio of at least 0.5. The THD counts harmonics 2 to 5 over the ten recorded periods; ngspice's fourier over the last period must agree within 0.5 dB. The slope ratio is the least of slope_p / slope_0 and slope_n / slope_0 at 0.4 V differential.
