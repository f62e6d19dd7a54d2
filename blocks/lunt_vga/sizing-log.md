<!-- written by lunt size from blocks/lunt_vga/datasheet.yaml (sha256 8bc622ed8f9df0e4f1b226f567c93948f633beb930e23ac47fd9e14dfea7fd23); do not edit -->

# Sizing log of lunt_vga (topology fd_miller)

This log was written by lunt size. Each equation is that of the Lunt architecture, section 5, with its number. Figures are predicted at every corner of the datasheet; the binding corner is the worst one.

## Corners

| corner | MOS | resistor | capacitor | temperature (C) | vdd (V) | iref (uA) |
|---|---|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | 27.0 | 1.20 | 10.0 |
| ss_hot | mos_ss | res_wcs | cap_wcs | 125 | 1.08 | 9.00 |
| ss_cold | mos_ss | res_wcs | cap_wcs | -40.0 | 1.08 | 9.00 |
| ff_hot | mos_ff | res_bcs | cap_bcs | 125 | 1.32 | 11.0 |
| ff_cold | mos_ff | res_bcs | cap_bcs | -40.0 | 1.32 | 11.0 |
| sf | mos_sf | res_typ | cap_typ | 27.0 | 1.20 | 10.0 |
| fs | mos_fs | res_typ | cap_typ | 27.0 | 1.20 | 10.0 |

## Targets

| figure | target | limit |
|---|---|---|
| noise_nv (nV/rtHz) | 16.00 | 20.0 |
| gain_error_db (dB) | 0.1500 | 0.4 |
| bandwidth_mhz (MHz) | 4.000 | 3.0 |
| phase_margin_deg (deg) | 55.00 | 45.0 |
| supply_ma (mA) | 1.200 | 1.5 |
| headroom_mv (mV) | 50.00 | - |

## Joint search (ladder unit and GBW margin)

| unit w x l (um) | GBW margin | R_a(8) at tt (ohm) | supply (mA) | worst noise (nV/rtHz) | worst gain error (dB) | least loop PM (deg) | steps unmet |
|---|---|---|---|---|---|---|---|
| 2.0 x 0.5 | 1.3 | 2291 | 1.291 | 15.44 | 0.2663 | 64.87 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 2.0 x 0.5 | 1.6 | 2291 | 2.030 | 15.37 | 0.2276 | 61.99 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 2.0 x 0.5 | 2.0 | 2291 | 2.119 | 15.29 | 0.1023 | 72.38 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 2.0 x 0.7 | 1.3 | 2886 | 2.128 | 15.40 | 0.2562 | 71.93 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 2.0 x 0.7 | 1.6 | 2886 | 0.9491 | 15.59 | 0.1772 | 53.08 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 7, the switches and feedback capacitors |
| 2.0 x 0.7 | 2.0 | 2886 | 0.9491 | 15.59 | 0.1765 | 46.40 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 7, the switches and feedback capacitors |
| 3.0 x 0.5 | 1.3 | 1529 | 1.206 | 15.18 | 0.2945 | 60.76 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 3.0 x 0.5 | 1.6 | 1529 | 1.738 | 15.23 | 0.2642 | 68.68 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 3.0 x 0.5 | 2.0 | 1529 | 2.083 | 15.50 | 0.2928 | 63.50 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 3.0 x 0.7 | 1.3 | 1926 | 1.103 | 15.56 | 0.1969 | 69.77 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 3.0 x 0.7 | 1.6 | 1926 | 1.985 | 15.33 | 0.2289 | 62.35 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 3.0 x 0.7 | 2.0 | 1926 | 0.9412 | 15.32 | 0.3194 | 52.28 | equations 5 and 10, the second stage; equation 7, the switches and feedback capacitors |
| 4.0 x 0.5 | 1.3 | 1148 | 1.012 | 15.57 | 0.2779 | 64.76 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 4.0 x 0.5 | 1.6 | 1148 | 1.397 | 15.24 | 0.3201 | 61.44 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 4.0 x 0.5 | 2.0 | 1148 | 2.038 | 15.19 | 0.2864 | 64.50 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 4.0 x 0.7 | 1.3 | 1257 | 0.7172 | 16.91 | 2.538 | 38.83 | equations 5 and 10, the second stage; equation 7, the switches and feedback capacitors |
| 4.0 x 0.7 | 1.6 | 1446 | 1.738 | 15.13 | 0.2668 | 69.29 | equations 5 and 10, the second stage; equation 6, the nulling resistor |
| 4.0 x 0.7 | 2.0 | 1446 | 2.083 | 15.40 | 0.2950 | 64.70 | equations 5 and 10, the second stage; equation 6, the nulling resistor |

Candidates evaluated: 17456.

The chosen candidate: ladder unit 3.0 x 0.7 um, GBW margin 1.3.

## Equation 2: the ladder

R_T = N R_u; n_k = round(N / (1 + G'(k))); G'(k) = G(k) / loss(k), the loss being |H(100 kHz)| / (R_f / R_a) of code k at tt.
Each side is one string of N = 403 identical rppd units of 3.0 x 0.7 um.

| code | G(k) | loss at tt | n_k | quantisation (dB) |
|---|---|---|---|---|
| 0 | 1.000 | 0.99369 | 201 | -0.0119 |
| 1 | 1.413 | 0.99298 | 166 | 0.0316 |
| 2 | 1.995 | 0.99184 | 134 | -0.0182 |
| 3 | 2.818 | 0.99005 | 105 | -0.0263 |
| 4 | 3.981 | 0.98737 | 80 | 0.0118 |
| 5 | 5.623 | 0.98356 | 60 | -0.00115 |
| 6 | 7.943 | 0.97806 | 44 | 0.0401 |
| 7 | 11.22 | 0.97051 | 32 | 0.0244 |
| 8 | 15.85 | 0.96013 | 23 | 0.00771 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| R_u (ohm) | 83.73 | 88.96 | 90.62 | 76.63 | 78.65 | 83.73 | 83.73 |  |
| R_a(8) (ohm) | 1926 | 2046 | 2084 | 1763 | 1809 | 1926 | 1926 |  |
| R_f(8) (ohm) | 31817 | 33804 | 34434 | 29120 | 29888 | 31817 | 31817 |  |

## Equation 1: the noise budget at 100 kHz, maximum gain

vn^2 = 2 x 4kT R_a(8) (1 + 1/G) + 2 x 4kT R_on(8) (1 + 1/G)^2 + vn_ota^2; vn_ota^2 = 2 (S_I1 + S_I3) / gm1^2 + 2 (S_I6 + S_I8) / (gm6 A1)^2, S_I = sid + sfl / f.
The code-8 switch is a transmission gate of 60 um NMOS and 120.0 um PMOS at L 0.13 um.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| resistors (nV^2/Hz) | 67.71 | 95.42 | 56.92 | 82.2 | 49.41 | 67.71 | 67.71 | ss_hot |
| code-8 switch (nV^2/Hz) | 2.705 | 7.037 | 19.36 | 1.213 | 0.8907 | 2.671 | 2.606 | ss_cold |
| pair M1, M2 (nV^2/Hz) | 16.41 | 29.1 | 12.46 | 24.31 | 9.875 | 16.86 | 15.96 | ss_hot |
| loads M3, M4 (nV^2/Hz) | 55.78 | 107.7 | 38.66 | 93.75 | 31.04 | 55.59 | 55.91 | ss_hot |
| second stage (nV^2/Hz) | 0.9651 | 2.833 | 0.7383 | 1.752 | 0.3772 | 0.891 | 1.045 | ss_hot |
| input noise (nV/rtHz) | 11.98 | 15.56 | 11.32 | 14.26 | 9.57 | 11.99 | 11.97 | ss_hot |
| band average, 1 kHz to 2 MHz (nV/rtHz) | 10.46 | 13.34 | 10.19 | 12.15 | 8.487 | 10.48 | 10.43 | ss_hot |
| SNR at 0.8 Vppd (dB) | 61.63 | 59.52 | 61.86 | 60.33 | 63.45 | 61.62 | 61.66 | ss_hot |

## Equations 4 and 9: the pair, the loads and the currents

W = I / (ID/W at the gm/ID chosen at tt), in fingers of 5.0 um; I_tail = k5 iref (1 + gds/ID (V_tail - VGS10)); gm = (gm/ID) I at each corner's current density.
Mirror unit M10: 1 finger(s) of 5.0 um at L 1.0 um; tail M5 24 units; sinks M8, M9 22 units each; lunt_cmfb's tails 12 units each.
Pair M1, M2: 64 fingers, W 320.0 um, L 2.0 um (gm/ID 20 at tt). Loads M3, M4: 10 fingers, L 1.0 um (gm/ID 8 at tt).

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| I1 (uA) | 118.7 | 108.7 | 95.39 | 140.4 | 131.3 | 115.8 | 121.2 | ss_cold |
| gm/ID of M1 (1/V) | 19.99 | 15.28 | 26.18 | 14.51 | 24.72 | 20.03 | 19.99 |  |
| gm1 (uS) | 2372 | 1661 | 2498 | 2036 | 3244 | 2319 | 2424 | ss_hot |
| I8 (= I6) (uA) | 245.0 | 218.9 | 217.7 | 270.9 | 272.4 | 243.1 | 246.7 |  |
| supply at 1.2 V, iref included (mA) | 0.9602 | 0.8667 | 0.7997 | 1.103 | 1.066 | 0.9431 | 0.9756 | ff_hot |

## Equation 3: GBW and Cc

GBW = gm1 / (2 pi Cc_eff), Cc_eff = Cc + (C1 + Cc)/(gm6 R2) + (C2 + Cc)/(gm6 R1); the target is 4 MHz (1 + G(8)) x 1.3 at the worst corner.
Cc: cmim 42.5 x 42.5 um.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| Cc (pF) | 2.716 | 2.988 | 2.986 | 2.446 | 2.445 | 2.716 | 2.716 |  |
| GBW (MHz) | 123.7 | 77.61 | 118.5 | 117.3 | 189.6 | 121.2 | 126.2 | ss_hot |
| A0 (V/V) | 409.0 | 267.0 | 401.7 | 354.9 | 579.3 | 419.7 | 399.0 | ss_hot |

## Equations 5 and 6: the second stage and the nulling resistor

p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)); fz = 1 / (2 pi Cc (Rz - 1/gm6)); p3 = 1 / (2 pi Rz C1).
M6, M7: 18 fingers, L 0.2 um (gm/ID 14 at tt). R1, R2: rppd 1.0 x 2 um.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| gm6 (uS) | 3322 | 2583 | 3491 | 3074 | 4096 | 3319 | 3334 |  |
| C1 (x) (fF) | 376.0 | 369.3 | 380.3 | 372.0 | 384.1 | 377.3 | 374.8 |  |
| C2 (output) (fF) | 2278 | 2276 | 2279 | 2281 | 2287 | 2276 | 2281 |  |
| p2 (MHz) | 178.1 | 140.5 | 188.3 | 163.1 | 215.1 | 177.9 | 178.6 | ss_hot |
| p2 / GBW (-) | 1.439 | 1.81 | 1.589 | 1.391 | 1.135 | 1.468 | 1.416 | ff_cold |
| Rz (ohm) | 583.8 | 640.3 | 634.3 | 535.4 | 532.5 | 583.8 | 583.8 |  |
| fz (MHz) | 207.2 | 210.4 | 153.2 | 309.6 | 225.8 | 207.4 | 206.4 |  |
| p3 (MHz) | 725.0 | 673.1 | 659.8 | 799.1 | 778.1 | 722.6 | 727.4 |  |

## Equation 7: the loop phase margin at every code

T(s) = beta(s) A(s), beta(s) from the ladder's R_a and R_f, the switch's R_on, C_in (the pair's gate and nine switch sides) and the feedback capacitor Cf(k) from the output to the OTA's input.

| code | switch NMOS / PMOS (um) | Cf (cmim side, um) |
|---|---|---|
| 0 | 5 / 10.0 | 47.5 |
| 1 | 5 / 10.0 | 40.5 |
| 2 | 5 / 10.0 | 34.5 |
| 3 | 5 / 10.0 | 29.5 |
| 4 | 5 / 10.0 | 25.0 |
| 5 | 5 / 10.0 | 21.5 |
| 6 | 5 / 10.0 | 18.5 |
| 7 | 5 / 10.0 | 15.5 |
| 8 | 60 / 120.0 | none |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| PM, code 0 (deg) | 73.74 | 73.67 | 78.88 | 69.77 | 72.89 | 73.9 | 73.67 | ff_hot |
| PM, code 1 (deg) | 76.95 | 76.92 | 81.5 | 73.47 | 76.22 | 77.07 | 76.91 | ff_hot |
| PM, code 2 (deg) | 80.18 | 80.3 | 84.06 | 77.09 | 79.46 | 80.29 | 80.14 | ff_hot |
| PM, code 3 (deg) | 83.26 | 83.75 | 86.38 | 80.43 | 82.33 | 83.39 | 83.2 | ff_hot |
| PM, code 4 (deg) | 86.36 | 87.52 | 88.54 | 83.55 | 84.87 | 86.57 | 86.22 | ff_hot |
| PM, code 5 (deg) | 89.69 | 91.8 | 90.54 | 86.75 | 87.24 | 90.03 | 89.4 | ff_hot |
| PM, code 6 (deg) | 93.83 | 96.99 | 92.82 | 90.41 | 90.1 | 94.36 | 93.37 | ff_cold |
| PM, code 7 (deg) | 96.46 | 99.81 | 95.4 | 92.0 | 91.94 | 97.01 | 95.91 | ff_cold |
| PM, code 8 (deg) | 76.96 | 82.66 | 73.74 | 78.28 | 70.25 | 77.47 | 76.46 | ff_cold |
| crossover, code 0 (MHz) | 56.53 | 37.68 | 58.98 | 49.2 | 79.14 | 56.17 | 56.89 | ff_cold |

## Equation 3, closed loop: the bandwidth at code 8

The -3 dB frequency of H(s) against its size at 100 kHz.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| bandwidth (MHz) | 9.774 | 5.824 | 9.625 | 9.247 | 15.7 | 9.488 | 10.05 | ss_hot |

## Equation 8: lunt_cmfb (its present sensing devices)

T_cm(s) = A_cmfb gm3 / (s Cc) (1 + s/wz) / ((1 + s/wcmc)(1 + s/wp2)(1 + s/wp3)); A_cmfb = g / (gm7 + gds7 + 2 gds_sense).
Its tails are 12 mirror units each; its diodes M7, M8 are drawn as lunt_ota's loads.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| tail current (uA) | 111.5 | 100.4 | 80.34 | 135.1 | 124.6 | 107.7 | 114.8 |  |
| static output common-mode error (mV) | 10.73 | 17.75 | 17.7 | 12.47 | 7.593 | 11.98 | 9.604 | ss_hot |
| loop crossover (MHz) | 41.35 | 26.33 | 44.9 | 36.6 | 59.12 | 41.27 | 41.49 |  |
| loop phase margin (deg) | 63.76 | 67.67 | 65.69 | 61.19 | 59.45 | 63.28 | 64.25 | ff_cold |

## Equation 10: headroom, VDS - Vdsat

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| lunt_ota M1 (mV) | 272.4 | 106.9 | 169.6 | 379.0 | 434.5 | 316.6 | 229.4 | ss_hot |
| lunt_ota M3 (mV) | 266.7 | 215.7 | 389.0 | 98.31 | 274.3 | 242.3 | 291.4 | ff_hot |
| lunt_ota M5 (mV) | 166.6 | 145.8 | 131.8 | 204.2 | 192.8 | 150.9 | 181.8 | ss_cold |
| lunt_ota M6 (mV) | 441.2 | 291.3 | 351.1 | 522.5 | 581.6 | 440.7 | 441.9 | ss_hot |
| lunt_ota M8 (mV) | 453.7 | 413.5 | 484.7 | 405.9 | 479.1 | 453.9 | 453.8 | ff_hot |
| lunt_ota M10 (mV) | 185.0 | 134.4 | 282.2 | 57.24 | 201.5 | 207.4 | 164.1 | ff_hot |
| lunt_cmfb tail (mV) | 78.41 | 35.53 | 46.56 | 104.7 | 120.4 | 58.9 | 97.27 | ss_hot |
| lunt_cmfb sense (mV) | 239.7 | 70.5 | 190.7 | 294.1 | 403.2 | 289.2 | 193.2 | ss_hot |
| lunt_cmfb diode (mV) | 361.0 | 330.2 | 432.5 | 250.6 | 354.7 | 334.9 | 385.8 | ff_hot |

## Equations 11 and 12: loop gain, THD bound and gain error at 100 kHz

The THD bound is the second stage's own distortion at 0.2 V peak, (v_x / (4 Vov6)), divided by 1 + |T|; a bound, logged only.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| |T| at code 8 (V/V) | 22.0 | 14.29 | 21.58 | 19.21 | 31.4 | 22.46 | 21.55 | ss_hot |
| THD bound (dBc) | -60.33 | -57.23 | -58.3 | -61.09 | -62.97 | -60.48 | -60.17 | ss_hot |
| M6 headroom at the swing's peak (mV) | 241.2 | 91.33 | 151.1 | 322.5 | 381.6 | 240.7 | 241.9 | ss_hot |
| gain error, code 0 (dB) | -0.012 | -0.04261 | -0.03323 | -0.01807 | 0.004945 | -0.0108 | -0.01312 | ss_hot |
| gain error, code 1 (dB) | 0.03145 | -0.002254 | 0.01508 | 0.02366 | 0.05007 | 0.03284 | 0.03011 | ff_cold |
| gain error, code 2 (dB) | -0.01852 | -0.05742 | -0.03128 | -0.0285 | 0.002959 | -0.01683 | -0.02015 | ss_hot |
| gain error, code 3 (dB) | -0.02691 | -0.07413 | -0.03747 | -0.03978 | -0.0008318 | -0.02479 | -0.02897 | ss_hot |
| gain error, code 4 (dB) | 0.01073 | -0.04904 | 0.001714 | -0.006136 | 0.04377 | 0.01346 | 0.008043 | ss_hot |
| gain error, code 5 (dB) | -0.00317 | -0.08091 | -0.0118 | -0.02541 | 0.03989 | 0.0004305 | -0.006721 | ss_hot |
| gain error, code 6 (dB) | 0.03629 | -0.06762 | 0.02727 | 0.006402 | 0.09401 | 0.04114 | 0.03149 | ff_cold |
| gain error, code 7 (dB) | 0.01707 | -0.1232 | 0.007612 | -0.02339 | 0.09525 | 0.02366 | 0.01055 | ss_hot |
| gain error, code 8 (dB) | -0.006494 | -0.1969 | -0.01247 | -0.06204 | 0.1003 | 0.002553 | -0.01546 | ss_hot |

## Verdicts

| figure | worst corner | predicted | target | limit | target met | limit met |
|---|---|---|---|---|---|---|
| input_noise (nV/rtHz) | ss_hot | 15.56 | 16.00 | 20.0 | yes | yes |
| gain_error (dB) | ss_hot | 0.1969 | 0.1500 | 0.4 | no | yes |
| gain_step (dB) | ss_hot | 0.07377 | 0.1500 | 0.4 | yes | yes |
| bandwidth (MHz) | ss_hot | 5.824 | 4.000 | 3.0 | yes | yes |
| loop_phase_margin (deg) | ff_hot | 69.77 | 55.00 | 45.0 | yes | yes |
| supply_current (mA) | ff_hot | 1.103 | 1.200 | 1.5 | yes | yes |
| headroom (mV) | ss_hot | 35.53 | 50.00 | - | no | yes |
| output_cm_error (mV) | ss_hot | 17.75 | 30.00 | 30.0 | yes | yes |
| cmfb_phase_margin (deg) | ff_cold | 59.45 | 55.00 | 45.0 | yes | yes |

