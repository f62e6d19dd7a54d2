<!-- written by benches/ladder_dc.tcl; do not edit -->

# lunt_ladder at DC

The extracted lunt_ladder alone, each code's switch on and the others off, through signoff sim at each corner of the specification (benches/ladder_dc.sp). The tap ratio (v(sum) - v(out)) / (v(in) - v(sum)) is the code's gain R_f / R_a and is compared with (N - n_k) / n_k of the sizes, the gain of equation 2 with the taps pre-corrected (equation 12). The switch's on-resistance is read at vcm with +-0.2 uA into sum, less the taps' own resistance, and is compared with the triode tables' at the corner with source and drain at vcm. The limits are 0.02 dB, 15 % and, for the string's resistance, 5 %.

Made by `tclsh benches/ladder_dc.tcl build/lunt_vga/sizes.json build/tables blocks/lunt_vga/ladder-dc.md`.

## Tap ratios

Measured R_f / R_a of each code; the error is 20 log10(measured / predicted).

| code | n_k | predicted | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | worst error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 229 | 1.00437 | 1.00437 | 1.00433 | 1.00437 | 1.00433 | 1.00437 | 1.00437 | 1.00437 | -0.0003 (ss_hot) |
| 1 | 189 | 1.42857 | 1.42857 | 1.42839 | 1.42857 | 1.42844 | 1.42857 | 1.42854 | 1.42857 | -0.0011 (ss_hot) |
| 2 | 152 | 2.01974 | 2.01973 | 2.01930 | 2.01974 | 2.01944 | 2.01973 | 2.01973 | 2.01973 | -0.0019 (ss_hot) |
| 3 | 119 | 2.85714 | 2.85714 | 2.85623 | 2.85714 | 2.85656 | 2.85713 | 2.85714 | 2.85714 | -0.0028 (ss_hot) |
| 4 | 91 | 4.04396 | 4.04395 | 4.04221 | 4.04395 | 4.04293 | 4.04393 | 4.04394 | 4.04395 | -0.0038 (ss_hot) |
| 5 | 68 | 5.75000 | 5.74999 | 5.74675 | 5.74999 | 5.74824 | 5.74996 | 5.74998 | 5.74999 | -0.0049 (ss_hot) |
| 6 | 50 | 8.18000 | 8.17999 | 8.17407 | 8.18001 | 8.17707 | 8.17994 | 8.17996 | 8.18001 | -0.0063 (ss_hot) |
| 7 | 36 | 11.75000 | 11.74990 | 11.74380 | 11.75000 | 11.74500 | 11.74980 | 11.74990 | 11.74990 | -0.0046 (ss_hot) |
| 8 | 26 | 16.65385 | 16.65360 | 16.64580 | 16.65380 | 16.64520 | 16.65310 | 16.65350 | 16.65360 | -0.0045 (ff_hot) |

## String resistance

R_T from the current of the ratio runs, against N R_u of the rppd tables.

| corner | measured (ohm) | predicted (ohm) | measured / predicted |
|---|---|---|---|
| tt | 22905.4 | 22905.4 | 1.0000 |
| ss_hot | 23980.7 | 23980.4 | 1.0000 |
| ss_cold | 24747.0 | 24747.1 | 1.0000 |
| ff_hot | 20945.1 | 20944.8 | 1.0000 |
| ff_cold | 21801.0 | 21801.0 | 1.0000 |
| sf | 22905.4 | 22905.4 | 1.0000 |
| fs | 22905.4 | 22905.4 | 1.0000 |

## Switch on-resistance

Measured R_on in ohm, with measured / predicted in brackets.

| code | NMOS / PMOS (um) | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | furthest (measured / predicted) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 5 / 10 | 821.1 (0.943) | 1598.1 (0.936) | 6690.8 (0.834) | 285.8 (0.972) | 354.5 (0.961) | 811.7 (0.944) | 792.2 (0.945) | 0.834 (ss_cold) |
| 1 | 5 / 10 | 821.1 (0.943) | 1598.0 (0.936) | 6690.4 (0.834) | 285.6 (0.971) | 354.5 (0.961) | 811.7 (0.944) | 792.2 (0.945) | 0.834 (ss_cold) |
| 2 | 5 / 10 | 821.1 (0.943) | 1597.9 (0.936) | 6689.4 (0.834) | 285.5 (0.971) | 354.5 (0.961) | 812.0 (0.944) | 790.8 (0.943) | 0.834 (ss_cold) |
| 3 | 5 / 10 | 821.1 (0.943) | 1597.9 (0.936) | 6688.2 (0.834) | 285.6 (0.971) | 354.2 (0.960) | 811.9 (0.944) | 792.2 (0.945) | 0.834 (ss_cold) |
| 4 | 5 / 10 | 821.1 (0.943) | 1598.0 (0.936) | 6686.8 (0.833) | 285.7 (0.971) | 354.5 (0.961) | 811.9 (0.944) | 792.2 (0.945) | 0.833 (ss_cold) |
| 5 | 5 / 10 | 820.6 (0.943) | 1598.2 (0.936) | 6685.6 (0.833) | 285.9 (0.972) | 354.5 (0.961) | 811.9 (0.944) | 792.3 (0.945) | 0.833 (ss_cold) |
| 6 | 5 / 10 | 821.1 (0.943) | 1598.4 (0.936) | 6684.6 (0.833) | 286.0 (0.972) | 354.5 (0.961) | 811.9 (0.944) | 792.3 (0.945) | 0.833 (ss_cold) |
| 7 | 20 / 40 | 205.3 (0.943) | 399.1 (0.935) | 1671.3 (0.833) | 71.0 (0.966) | 88.6 (0.960) | 202.9 (0.944) | 198.1 (0.945) | 0.833 (ss_cold) |
| 8 | 60 / 120 | 68.4 (0.943) | 132.7 (0.933) | 557.1 (0.833) | 23.3 (0.950) | 29.5 (0.959) | 67.6 (0.944) | 66.0 (0.944) | 0.833 (ss_cold) |

## Verdict

9 figures past the limits:

- code 0 at ss_cold: ron past the limit
- code 1 at ss_cold: ron past the limit
- code 2 at ss_cold: ron past the limit
- code 3 at ss_cold: ron past the limit
- code 4 at ss_cold: ron past the limit
- code 5 at ss_cold: ron past the limit
- code 6 at ss_cold: ron past the limit
- code 7 at ss_cold: ron past the limit
- code 8 at ss_cold: ron past the limit
