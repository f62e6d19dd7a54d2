<!-- written by benches/ota_loop.tcl; do not edit -->
# lunt_ota and lunt_cmfb in closed loop against lunt size's predictions

The extracted lunt_ota and lunt_cmfb in the closed loop of benches/ota_loop.sp, each code's ladder replaced by ideal resistors of its taps' resistance at tt and an ideal feedback capacitor of its cmim's value at tt, at every corner. Each cell gives the simulated figure, then the predicted one in brackets and their ratio.

Command: tclsh benches/ota_loop.tcl build/lunt_vga/sizes.json build/tables build/extracted blocks/lunt_vga/sizing-check.md 4

## Code 0: R_a 16829.4 ohm, R_f 16913.2 ohm, Cf 3392.0 fF

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| A0 (V/V) | 360.4 (360.1, 1.00) | 230.7 (228.3, 1.01) | 353.4 (354.7, 1.00) | 320.2 (311.7, 1.03) | 524.4 (521.9, 1.00) | 370.3 (369.2, 1.00) | 351.7 (351.5, 1.00) |
| unity-gain frequency of the OTA (MHz) | 176.0 (98.75, 1.78) | 102.4 (63.46, 1.61) | 211.1 (103.5, 2.04) | 145.6 (88.41, 1.65) | 287.3 (145.6, 1.97) | 172.0 (97.35, 1.77) | 181.0 (100.2, 1.81) |
| gain error at 100 kHz (dB) | -0.054 (-0.054) | -0.081 (-0.082) | -0.055 (-0.055) | -0.060 (-0.061) | -0.039 (-0.039) | -0.053 (-0.053) | -0.055 (-0.055) |
| loop phase margin (deg) | 69.21 (73.73, 0.94) | 70.15 (74.48, 0.94) | 75.28 (79.72, 0.94) | 63.26 (68.60, 0.92) | 66.94 (71.89, 0.93) | 69.37 (73.90, 0.94) | 69.11 (73.66, 0.94) |
| supply, iref included (uA) | 977.9 (960.2, 1.02) | 883.3 (865.0, 1.02) | 831.8 (795.9, 1.05) | 1130 (1104, 1.02) | 1088 (1068, 1.02) | 961.2 (943.1, 1.02) | 994.0 (975.6, 1.02) |

## Code 8: R_a 1925.8 ohm, R_f 31816.9 ohm, Cf 0.0 fF

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| A0 (V/V) | 407.8 (405.7, 1.01) | 266.5 (262.0, 1.02) | 395.2 (395.0, 1.00) | 368.1 (356.6, 1.03) | 584.0 (579.6, 1.01) | 419.4 (416.2, 1.01) | 397.5 (395.8, 1.00) |
| unity-gain frequency of the OTA (MHz) | 135.0 (117.1, 1.15) | 78.54 (72.44, 1.08) | 154.9 (125.1, 1.24) | 116.8 (103.6, 1.13) | 231.4 (181.1, 1.28) | 131.5 (114.9, 1.14) | 138.9 (119.5, 1.16) |
| bandwidth (MHz) | 9.594 (9.606, 1.00) | 5.657 (5.645, 1.00) | 9.064 (8.947, 1.01) | 9.403 (9.293, 1.01) | 15.37 (15.70, 0.98) | 9.331 (9.320, 1.00) | 9.867 (9.890, 1.00) |
| gain error at 100 kHz (dB) | -0.366 (-0.368) | -0.554 (-0.563) | -0.377 (-0.377) | -0.404 (-0.417) | -0.257 (-0.259) | -0.356 (-0.359) | -0.375 (-0.377) |
| loop phase margin (deg) | 76.61 (78.14, 0.98) | 83.03 (84.36, 0.98) | 77.99 (79.62, 0.98) | 76.11 (77.96, 0.98) | 68.67 (70.34, 0.98) | 77.08 (78.63, 0.98) | 76.11 (77.64, 0.98) |
| input noise at 100 kHz (nV/rtHz) | 12.24 (11.87, 1.03) | 15.71 (15.15, 1.04) | 10.51 (10.22, 1.03) | 15.00 (14.48, 1.04) | 9.947 (9.689, 1.03) | 12.25 (11.88, 1.03) | 12.23 (11.86, 1.03) |
| supply, iref included (uA) | 977.2 (960.2, 1.02) | 882.5 (865.0, 1.02) | 831.2 (795.9, 1.04) | 1129 (1104, 1.02) | 1087 (1068, 1.02) | 960.4 (943.1, 1.02) | 993.3 (975.6, 1.02) |

