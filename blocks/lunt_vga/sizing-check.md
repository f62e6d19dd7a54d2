<!-- written by benches/ota_loop.tcl; do not edit -->
# lunt_ota and lunt_cmfb in closed loop against lunt size's predictions

The extracted lunt_ota and lunt_cmfb in the closed loop of benches/ota_loop.sp, each code's ladder replaced by ideal resistors of its taps' resistance at tt and an ideal feedback capacitor of its cmim's value at tt, at every corner. Each cell gives the simulated figure, then the predicted one in brackets and their ratio.

Command: tclsh benches/ota_loop.tcl build/lunt_vga/sizes.json build/tables build/extracted blocks/lunt_vga/sizing-check.md 2

The OTA's unity-gain frequency is read in the closed loop as v(o)/v(in), through the loaded outputs; where the feedback capacitor couples the output back to the input (code 0) that reading is not the model's open-loop figure. The loop's crossover and phase margin come from the double injection at the outputs.

## Code 0: R_a 11427.8 ohm, R_f 11477.7 ohm, Cf 2780.4 fF

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| A0 (V/V) | 269.9 (267.9, 1.01) | 172.8 (169.0, 1.02) | 273.3 (272.1, 1.00) | 237.0 (231.1, 1.03) | 395.6 (392.2, 1.01) | 277.2 (274.7, 1.01) | 263.9 (261.8, 1.01) |
| unity-gain frequency of the OTA (MHz) | 244.1 (132.2, 1.85) | 131.3 (81.41, 1.61) | 296.8 (142.7, 2.08) | 191.9 (114.4, 1.68) | 406.9 (202.7, 2.01) | 236.0 (129.5, 1.82) | 253.5 (135.0, 1.88) |
| gain error at 100 kHz (dB) | -0.066 (-0.067) | -0.102 (-0.104) | -0.065 (-0.066) | -0.075 (-0.077) | -0.046 (-0.046) | -0.064 (-0.065) | -0.067 (-0.068) |
| loop phase margin (deg) | 78.99 (80.45, 0.98) | 78.68 (80.28, 0.98) | 85.31 (87.13, 0.98) | 72.38 (74.07, 0.98) | 77.44 (78.92, 0.98) | 79.07 (80.59, 0.98) | 78.98 (80.40, 0.98) |
| supply, iref included (uA) | 1070 (1051, 1.02) | 969.8 (951.2, 1.02) | 899.4 (876.7, 1.03) | 1254 (1215, 1.03) | 1190 (1166, 1.02) | 1048 (1030, 1.02) | 1091 (1069, 1.02) |

## Code 8: R_a 1297.5 ohm, R_f 21608.0 ohm, Cf 0.0 fF

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| A0 (V/V) | 304.7 (303.3, 1.00) | 198.6 (194.6, 1.02) | 306.2 (305.4, 1.00) | 270.8 (265.0, 1.02) | 440.5 (438.1, 1.01) | 313.3 (311.1, 1.01) | 297.6 (296.2, 1.00) |
| unity-gain frequency of the OTA (MHz) | 198.0 (159.3, 1.24) | 103.4 (93.12, 1.11) | 249.4 (177.8, 1.40) | 155.8 (133.8, 1.17) | 360.1 (257.3, 1.40) | 190.4 (155.0, 1.23) | 206.9 (163.9, 1.26) |
| bandwidth (MHz) | 10.36 (10.52, 0.98) | 6.351 (6.437, 0.99) | 9.572 (9.520, 1.01) | 10.43 (10.44, 1.00) | 16.92 (17.33, 0.98) | 10.04 (10.17, 0.99) | 10.69 (10.86, 0.98) |
| gain error at 100 kHz (dB) | -0.490 (-0.492) | -0.741 (-0.755) | -0.487 (-0.489) | -0.549 (-0.561) | -0.341 (-0.343) | -0.477 (-0.480) | -0.501 (-0.503) |
| loop phase margin (deg) | 83.37 (84.37, 0.99) | 88.37 (89.27, 0.99) | 84.76 (85.90, 0.99) | 82.69 (83.93, 0.99) | 77.23 (78.40, 0.99) | 83.69 (84.71, 0.99) | 83.02 (84.03, 0.99) |
| input noise at 100 kHz (nV/rtHz) | 12.14 (11.67, 1.04) | 15.91 (15.24, 1.04) | 10.36 (9.999, 1.04) | 15.07 (14.44, 1.04) | 9.642 (9.312, 1.04) | 12.13 (11.66, 1.04) | 12.14 (11.67, 1.04) |
| supply, iref included (uA) | 1071 (1051, 1.02) | 970.0 (951.2, 1.02) | 899.7 (876.7, 1.03) | 1254 (1215, 1.03) | 1191 (1166, 1.02) | 1049 (1030, 1.02) | 1092 (1069, 1.02) |

