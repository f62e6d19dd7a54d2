<!-- written by lunt size from blocks/lunt_vga/datasheet.yaml (sha256 1aaf48b2f600a6dcee07fb1b71d4bd2d90029be61cc55251873b6ecffd4dceaa); do not edit -->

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
| 2.0 x 0.5 | 1.3 | 2291 | 1.515 | 15.37 | 0.1867 | 68.51 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 2.0 x 0.5 | 1.6 | 2291 | 1.993 | 15.32 | 0.1555 | 64.91 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 2.0 x 0.5 | 2.0 | 2291 | 1.993 | 15.32 | 0.1551 | 72.96 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 2.0 x 0.7 | 1.3 | 2886 | 1.333 | 15.53 | 0.1736 | 62.36 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 2.0 x 0.7 | 1.6 | 2886 | 1.520 | 15.51 | 0.1628 | 74.60 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 2.0 x 0.7 | 2.0 | 2886 | 1.856 | 15.47 | 0.1398 | 79.45 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 3.0 x 0.5 | 1.3 | 1329 | 0.8035 | 16.42 | 1.028 | 43.16 | equations 5 and 10, the second stage; equations 8 and 10, lunt_cmfb; equation 7, the switches and feedback capacitors |
| 3.0 x 0.5 | 1.6 | 1529 | 1.629 | 15.50 | 0.4163 | 68.03 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 3.0 x 0.5 | 2.0 | 1529 | 2.072 | 15.45 | 0.4075 | 64.27 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 3.0 x 0.7 | 1.3 | 1926 | 1.221 | 15.43 | 0.2487 | 61.89 | equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 3.0 x 0.7 | 1.6 | 1926 | 2.033 | 15.36 | 0.1584 | 79.58 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 3.0 x 0.7 | 2.0 | 1926 | 0.9745 | 15.43 | 0.2211 | 49.02 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equations 8 and 10, lunt_cmfb; equation 7, the switches and feedback capacitors |
| 4.0 x 0.5 | 1.3 | 848.3 | 1.169 | 15.11 | 0.3959 | 67.29 | equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 4.0 x 0.5 | 1.6 | 1297 | 1.214 | 15.56 | 0.3194 | 63.34 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 4.0 x 0.5 | 2.0 | 1148 | 1.475 | 15.28 | 0.3015 | 64.36 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 4.0 x 0.7 | 1.3 | 1257 | 0.8035 | 16.34 | 1.057 | 43.25 | equations 5 and 10, the second stage; equations 8 and 10, lunt_cmfb; equation 7, the switches and feedback capacitors |
| 4.0 x 0.7 | 1.6 | 1069 | 1.426 | 14.85 | 0.2948 | 70.36 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |
| 4.0 x 0.7 | 2.0 | 1697 | 1.591 | 15.83 | 0.2701 | 61.71 | equations 4 and 9, the pair and loads against the OTA's noise budget; equations 5 and 10, the second stage; equation 6, the nulling resistor; equations 8 and 10, lunt_cmfb |

Candidates evaluated: 33764.

The chosen candidate: ladder unit 4.0 x 0.5 um, GBW margin 1.6.

## Equation 2: the ladder

R_T = N R_u; n_k = round(N / (1 + G'(k))); G'(k) = G(k) / loss(k), the loss being |H(100 kHz)| / (R_f / R_a) of code k at tt.
Each side is one string of N = 459 identical rppd units of 4.0 x 0.5 um; the units' bodies of both sides cover 1836 um2.

| code | G(k) | loss at tt | n_k | quantisation (dB) |
|---|---|---|---|---|
| 0 | 1.000 | 0.99212 | 229 | -0.0308 |
| 1 | 1.413 | 0.99096 | 189 | 0.0192 |
| 2 | 1.995 | 0.98923 | 152 | 0.0119 |
| 3 | 2.818 | 0.98668 | 119 | 0.00212 |
| 4 | 3.981 | 0.98295 | 91 | -0.0133 |
| 5 | 5.623 | 0.97776 | 68 | -0.00199 |
| 6 | 7.943 | 0.97034 | 50 | -0.00646 |
| 7 | 11.22 | 0.96026 | 36 | 0.0485 |
| 8 | 15.85 | 0.94634 | 26 | -0.0488 |

N is the least count from 300 to 900 whose worst quantisation error is within its target of 0.05 dB, and so the least area. The best count up to each bound, for the same G'(k):

| N up to | best N | worst quantisation (dB) | units of both sides (um2) |
|---|---|---|---|
| 250 | 229 | 0.0827 | 916.0 |
| 300 | 229 | 0.0827 | 916.0 |
| 400 | 357 | 0.0541 | 1428 |
| 500 | 495 | 0.0444 | 1980 |
| 600 | 532 | 0.0354 | 2128 |
| 700 | 623 | 0.0328 | 2492 |
| 800 | 763 | 0.0238 | 3052 |
| 900 | 763 | 0.0238 | 3052 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| R_u (ohm) | 49.9 | 52.24 | 53.92 | 45.63 | 47.5 | 49.9 | 49.9 |  |
| R_a(8) (ohm) | 1297 | 1358 | 1402 | 1186 | 1235 | 1297 | 1297 |  |
| R_f(8) (ohm) | 21608 | 22622 | 23345 | 19758 | 20566 | 21608 | 21608 |  |

## Equation 1: the noise budget at 100 kHz, maximum gain

vn^2 = 2 x 4kT R_a(8) (1 + 1/G) + 2 x 4kT R_on(8) (1 + 1/G)^2 + vn_ota^2; vn_ota^2 = 2 (S_I1 + S_I3) / gm1^2 + 2 (S_I6 + S_I8) / (gm6 A1)^2, S_I = sid + sfl / f.
The code-8 switch is a transmission gate of 60 um NMOS and 120.0 um PMOS at L 0.13 um.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| resistors (nV^2/Hz) | 45.6 | 63.32 | 38.27 | 55.31 | 33.71 | 45.6 | 45.6 | ss_hot |
| code-8 switch (nV^2/Hz) | 2.703 | 7.031 | 19.35 | 1.211 | 0.8899 | 2.669 | 2.604 | ss_cold |
| pair M1, M2 (nV^2/Hz) | 15.24 | 26.45 | 11.95 | 21.86 | 9.282 | 15.63 | 14.88 | ss_hot |
| loads M3, M4 (nV^2/Hz) | 74.29 | 142.0 | 51.77 | 124.1 | 41.57 | 73.79 | 74.6 | ss_hot |
| second stage (nV^2/Hz) | 1.124 | 3.254 | 0.8415 | 1.982 | 0.4435 | 1.039 | 1.213 | ss_hot |
| input noise (nV/rtHz) | 11.79 | 15.56 | 11.05 | 14.3 | 9.268 | 11.78 | 11.79 | ss_hot |
| band average, 1 kHz to 2 MHz (nV/rtHz) | 9.543 | 12.34 | 9.393 | 11.24 | 7.656 | 9.554 | 9.523 | ss_hot |
| SNR at 0.8 Vppd (dB) | 62.43 | 60.2 | 62.57 | 61.01 | 64.34 | 62.42 | 62.45 | ss_hot |

## Equations 4 and 9: the pair, the loads and the currents

W = I / (ID/W at the gm/ID chosen at tt), in fingers of 5.0 um; I_tail = k5 iref (1 + gds/ID (V_tail - VGS10)); gm = (gm/ID) I at each corner's current density.
Mirror unit M10: 1 finger(s) of 5.0 um at L 0.7 um; tail M5 32 units; sinks M8, M9 26 units each; lunt_cmfb's tail 14 units.
Pair M1, M2: 68 fingers, W 340.0 um, L 1.5 um (gm/ID 20 at tt). Loads M3, M4: 10 fingers, L 0.7 um (gm/ID 8 at tt).

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| I1 (uA) | 158.2 | 145.7 | 122.7 | 191.4 | 175.0 | 153.3 | 162.5 | ss_cold |
| gm/ID of M1 (1/V) | 20.22 | 15.48 | 26.69 | 14.62 | 24.97 | 20.31 | 20.19 |  |
| gm1 (uS) | 3199 | 2254 | 3276 | 2798 | 4371 | 3114 | 3282 | ss_hot |
| I8 (= I6) (uA) | 297.3 | 266.4 | 262.2 | 330.8 | 330.0 | 294.5 | 299.8 |  |
| supply at 1.2 V, iref included (mA) | 1.051 | 0.9527 | 0.8788 | 1.214 | 1.165 | 1.03 | 1.069 | ff_hot |

## Equation 3: GBW and Cc

GBW = gm1 / (2 pi Cc_eff), Cc_eff = Cc + (C1 + Cc)/(gm6 R2) + (C2 + Cc)/(gm6 R1); the target is 4 MHz (1 + G(8)) x 1.6 at the worst corner.
Cc: cmim 44.5 x 44.5 um.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| Cc (pF) | 2.977 | 3.276 | 3.274 | 2.681 | 2.68 | 2.977 | 2.977 |  |
| GBW (MHz) | 148.7 | 93.53 | 139.0 | 143.3 | 228.3 | 145.1 | 152.2 | ss_hot |
| A0 (V/V) | 305.9 | 198.0 | 310.8 | 263.6 | 438.6 | 313.8 | 298.8 | ss_hot |

## Equations 5 and 6: the second stage and the nulling resistor

p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)); fz = 1 / (2 pi Cc (Rz - 1/gm6)); p3 = 1 / (2 pi Rz C1).
M6, M7: 20 fingers, L 0.2 um (gm/ID 14 at tt). R1, R2: rppd 1.0 x 2 um.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| gm6 (uS) | 3903 | 3049 | 4070 | 3639 | 4797 | 3897 | 3918 |  |
| C1 (x) (fF) | 406.6 | 399.2 | 411.0 | 402.3 | 415.4 | 408.0 | 405.2 |  |
| C2 (output) (fF) | 2318 | 2337 | 2337 | 2299 | 2300 | 2318 | 2318 |  |
| p2 (MHz) | 204.3 | 160.6 | 213.0 | 190.1 | 248.5 | 203.8 | 205.2 | ss_hot |
| p2 / GBW (-) | 1.374 | 1.717 | 1.532 | 1.327 | 1.088 | 1.404 | 1.348 | ff_cold |
| Rz (ohm) | 583.8 | 640.3 | 634.3 | 535.4 | 532.5 | 583.8 | 583.8 |  |
| fz (MHz) | 163.1 | 155.6 | 125.1 | 227.7 | 183.3 | 163.3 | 162.7 |  |
| p3 (MHz) | 670.5 | 622.7 | 610.6 | 738.9 | 719.5 | 668.1 | 672.8 |  |

## Equation 7: the loop phase margin at every code

T(s) = beta(s) A(s), beta(s) from the ladder's R_a and R_f, the switch's R_on, C_in (the pair's gate and nine switch sides) and the feedback capacitor Cf(k) from the output to the OTA's input.

| code | switch NMOS / PMOS (um) | Cf (cmim side, um) |
|---|---|---|
| 0 | 5 / 10.0 | 43.0 |
| 1 | 5 / 10.0 | 36.5 |
| 2 | 5 / 10.0 | 31.5 |
| 3 | 5 / 10.0 | 27.0 |
| 4 | 5 / 10.0 | 23.0 |
| 5 | 5 / 10.0 | 19.5 |
| 6 | 5 / 10.0 | 17.0 |
| 7 | 20 / 40.0 | none |
| 8 | 60 / 120.0 | none |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| PM, code 0 (deg) | 80.31 | 79.53 | 86.27 | 74.85 | 79.64 | 80.43 | 80.28 | ff_hot |
| PM, code 1 (deg) | 82.89 | 82.2 | 88.31 | 77.9 | 82.38 | 82.99 | 82.87 | ff_hot |
| PM, code 2 (deg) | 85.31 | 84.9 | 90.0 | 80.77 | 84.74 | 85.42 | 85.28 | ff_hot |
| PM, code 3 (deg) | 87.82 | 87.96 | 91.51 | 83.67 | 86.91 | 87.98 | 87.73 | ff_hot |
| PM, code 4 (deg) | 90.5 | 91.51 | 92.86 | 86.56 | 88.84 | 90.78 | 90.29 | ff_hot |
| PM, code 5 (deg) | 93.55 | 95.66 | 94.24 | 89.42 | 90.69 | 94.02 | 93.16 | ff_hot |
| PM, code 6 (deg) | 97.7 | 100.6 | 96.14 | 93.11 | 93.76 | 98.3 | 97.16 | ff_hot |
| PM, code 7 (deg) | 73.46 | 79.21 | 63.34 | 75.16 | 66.6 | 74.18 | 72.84 | ss_cold |
| PM, code 8 (deg) | 83.16 | 87.83 | 80.14 | 83.95 | 77.77 | 83.54 | 82.8 | ff_cold |
| crossover, code 0 (MHz) | 71.43 | 46.72 | 74.94 | 61.7 | 102.1 | 70.71 | 72.12 | ff_cold |

## Equation 3, closed loop: the bandwidth at code 8

The -3 dB frequency of H(s) against its size at 100 kHz.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| bandwidth (MHz) | 10.76 | 6.611 | 10.51 | 10.45 | 17.49 | 10.4 | 11.11 | ss_hot |

## Equation 8: lunt_cmfb

R1 and R2 average the outputs into the sense node avg, C1 and C2 across them; M2 (avg) and M3 (vcm) share the tail M1; the diode M4 at cmc sets lunt_ota's loads.
R_s = R_f(8) / 0.1500 at tt; C_s the largest side whose divider 2 C_s / (2 C_s + C_avg) keeps the crossover within 0.4000 of the pole at cmc at every corner. The average is linear, so the sense keeps its whole slope at the thd swing (the rppd's voltage coefficient is not in the tables), and the output common mode under the tone is the static one.
Static error = (cmc_M4 - cmc_ota) / A_cmfb, A_cmfb = (gm2 / 2) / (gm4 + gds4 + gds2).
The loop is 1 + Z(s) B(s) = 0 with Z = A_cm(s) / gm1 (lunt_ota with R_a + R_f as its common-mode load), B = H(s) A_cmfb gm3 / (1 + s C_cmc / g_cmc) - beta_cm gds5 / 2, H(s) = (1 + s R_s C_s) / (1 + s R_s (C_s + C_avg / 2)). The last term of B is lunt_ota's own common-mode loop through R_f, R_a and its tail (review finding R3): its gain at DC above 1 makes the return ratio that a probe at cmc reads negative at low frequencies, and the loop is stable while B(0) > 0.
Tail M1: 14 mirror units. Pair M2, M3: 6 fingers of 5.0 um, L 1.0 um (gm/ID 14 at tt). Diodes M4, M5: 4 fingers of lunt_ota's M3. R1, R2: rppd 0.5 um x 34.9 um, 6 bends. C1, C2: cmim 11.0 x 11.0 um.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| tail current (uA) | 129.7 | 118.0 | 97.8 | 159.9 | 145.0 | 124.9 | 134.1 |  |
| R_s (kohm) | 126.4 | 141.9 | 137.7 | 116.1 | 112.7 | 126.4 | 126.4 |  |
| C_s (fF) | 183.3 | 201.5 | 201.4 | 165.2 | 165.1 | 183.3 | 183.3 |  |
| C_avg (fF) | 207.8 | 203.8 | 201.8 | 216.3 | 218.6 | 203.2 | 212.5 | ff_cold |
| A_cmfb (V/V) | 0.8176 | 0.7035 | 0.845 | 0.7452 | 0.9052 | 0.8079 | 0.8261 | ss_hot |
| pole at cmc (MHz) | 117.2 | 100.5 | 117.0 | 109.9 | 134.5 | 113.7 | 120.8 | ss_hot |
| sense slope at the swing / at balance (-) | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | tt |
| static output common-mode error (mV) | -2.375 | -0.5345 | 1.006 | -5.171 | -3.215 | -1.297 | -3.422 | ff_hot |
| output common mode under the tone (V) | 0.5976 | 0.5995 | 0.601 | 0.5948 | 0.5968 | 0.5987 | 0.5966 |  |
| lunt_ota's own loop at DC, code 8 (V/V) | 0.6525 | 0.4955 | 0.6383 | 0.5724 | 0.7952 | 0.6898 | 0.618 | ff_cold |
| B(0) over that loop's term, code 8 (-) | 155.2 | 129.1 | 160.7 | 151.2 | 179.5 | 151.1 | 159.4 | ss_hot |
| return ratio at cmc, 10 kHz, code 8 (-) | 290.3 | 126.5 | 282.6 | 201.9 | 690.7 | 334.2 | 257.2 |  |
| loop crossover, code 8 (MHz) | 30.07 | 19.46 | 29.6 | 27.22 | 42.3 | 29.64 | 30.45 |  |
| loop phase margin, code 8 (deg) | 71.61 | 73.78 | 75.87 | 67.32 | 68.85 | 71.33 | 71.94 | ff_hot |
| lunt_ota's own loop at DC, code 0 (V/V) | 5.747 | 4.364 | 5.622 | 5.041 | 7.004 | 6.076 | 5.443 | ff_cold |
| B(0) over that loop's term, code 0 (-) | 17.62 | 14.65 | 18.25 | 17.16 | 20.38 | 17.15 | 18.1 | ss_hot |
| return ratio at cmc, 10 kHz, code 0 (-) | -21.33 | -19.01 | -22.2 | -21.41 | -23.78 | -20.53 | -22.18 |  |
| loop crossover, code 0 (MHz) | 27.94 | 17.87 | 27.59 | 25.26 | 39.61 | 27.51 | 28.33 |  |
| loop phase margin, code 0 (deg) | 70.78 | 72.91 | 75.07 | 66.33 | 67.99 | 70.47 | 71.13 | ff_hot |

## Equation 10: headroom, VDS - Vdsat

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| lunt_ota M1 (mV) | 270.8 | 105.8 | 171.0 | 374.1 | 432.3 | 315.6 | 227.1 | ss_hot |
| lunt_ota M3 (mV) | 277.0 | 227.6 | 399.0 | 109.8 | 283.3 | 252.8 | 301.6 | ff_hot |
| lunt_ota M5 (mV) | 171.2 | 152.2 | 133.3 | 214.2 | 196.7 | 155.6 | 186.6 | ss_cold |
| lunt_ota M6 (mV) | 438.1 | 288.1 | 348.6 | 519.0 | 578.7 | 437.8 | 438.8 | ss_hot |
| lunt_ota M8 (mV) | 462.6 | 425.7 | 491.8 | 418.6 | 486.2 | 463.1 | 462.5 | ff_hot |
| lunt_ota M10 (mV) | 186.6 | 134.7 | 288.8 | 52.85 | 203.8 | 210.2 | 164.7 | ff_hot |
| lunt_cmfb tail (mV) | 97.27 | 59.77 | 70.16 | 121.0 | 135.0 | 80.47 | 113.8 | ss_hot |
| lunt_cmfb pair (mV) | 226.4 | 55.4 | 171.2 | 281.1 | 390.6 | 275.2 | 180.5 | ss_hot |
| lunt_cmfb diode (mV) | 366.5 | 335.9 | 439.5 | 256.9 | 360.6 | 340.3 | 391.4 | ff_hot |

## Equations 11 and 12: loop gain, THD bound and gain error at 100 kHz

The THD bound is the second stage's own distortion at 0.2 V peak, (v_x / (4 Vov6)), divided by 1 + |T|; a bound, logged only.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |
|---|---|---|---|---|---|---|---|---|
| |T| at code 8 (V/V) | 16.83 | 10.87 | 17.06 | 14.54 | 24.21 | 17.23 | 16.47 | ss_hot |
| THD bound (dBc) | -56.79 | -53.59 | -55.23 | -57.3 | -59.59 | -56.95 | -56.65 | ss_hot |
| M6 headroom at the swing's peak (mV) | 238.1 | 88.08 | 148.6 | 319.0 | 378.7 | 237.8 | 238.8 | ss_hot |
| gain error, code 0 (dB) | -0.02922 | -0.06717 | -0.03783 | -0.04037 | -0.008384 | -0.02764 | -0.03069 | ss_hot |
| gain error, code 1 (dB) | 0.02084 | -0.02232 | 0.01493 | 0.007987 | 0.04463 | 0.0227 | 0.0191 | ff_cold |
| gain error, code 2 (dB) | 0.01331 | -0.03797 | 0.009031 | -0.002034 | 0.04166 | 0.01557 | 0.0112 | ff_cold |
| gain error, code 3 (dB) | 0.003491 | -0.05977 | 0.0007003 | -0.0155 | 0.03857 | 0.006319 | 0.0008359 | ss_hot |
| gain error, code 4 (dB) | -0.01155 | -0.09208 | -0.01294 | -0.03573 | 0.03324 | -0.007911 | -0.01498 | ss_hot |
| gain error, code 5 (dB) | -0.001386 | -0.1068 | -0.001413 | -0.03297 | 0.05743 | 0.00342 | -0.005912 | ss_hot |
| gain error, code 6 (dB) | -0.006696 | -0.1472 | -0.005702 | -0.04869 | 0.07204 | -0.0002489 | -0.01277 | ss_hot |
| gain error, code 7 (dB) | 0.04174 | -0.1488 | 0.04809 | -0.01546 | 0.1491 | 0.05056 | 0.03342 | ff_cold |
| gain error, code 8 (dB) | -0.0615 | -0.3194 | -0.05331 | -0.1388 | 0.08474 | -0.04951 | -0.07281 | ss_hot |

## Verdicts

| figure | worst corner | predicted | target | limit | target met | limit met |
|---|---|---|---|---|---|---|
| input_noise (nV/rtHz) | ss_hot | 15.56 | 16.00 | 20.0 | yes | yes |
| gain_error (dB) | ss_hot | 0.3194 | 0.1500 | 0.4 | no | yes |
| gain_step (dB) | ss_hot | 0.1706 | 0.1500 | 0.4 | no | yes |
| bandwidth (MHz) | ss_hot | 6.611 | 4.000 | 3.0 | yes | yes |
| loop_phase_margin (deg) | ss_cold | 63.34 | 55.00 | 45.0 | yes | yes |
| supply_current (mA) | ff_hot | 1.214 | 1.200 | 1.5 | no | yes |
| headroom (mV) | ff_hot | 52.85 | 50.00 | - | yes | yes |
| output_cm_error (mV) | ff_hot | 5.171 | 15.00 | 30.0 | yes | yes |
| sense_slope_ratio (-) | tt | 1.000 | 0.5000 | - | yes | yes |
| cmfb_phase_margin (deg) | ff_hot | 66.33 | 55.00 | 45.0 | yes | yes |

