# lunt_ota and lunt_cmfb hand sizing: the gm/ID hand calculation of lunt_ota and lunt_cmfb at tt, each equation beside its number

This file sizes lunt_ota, the fully differential two-stage Miller OTA of lunt_vga, from gm/ID equations at one corner.
Section 15 does the same for lunt_cmfb, the output common-mode sense amplifier that drives lunt_ota's cmc,
and compares its common-mode loop with simulation.
The sizes are in blocks/lunt_vga/hand-sizes.json. `lunt size` replaces this calculation later.
Every figure here is at the corner tt: mos_tt, res_typ, cap_typ, 27 C, vdd 1.2 V, iref 10 uA.
Every device figure comes from one run of blocks/lunt_vga/hand-sizing-points.sp (ngspice 45, PSP 103.6
through OSDI, one thread), last run 2026-12-19. The column "deck line" names the `name = value` line of that run.
Equations follow the Lunt architecture, section 5 (design equations 1 to 11).

Run of the device points:

```
mkdir run && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit run/
cp blocks/lunt_vga/hand-sizing-points.sp run/ && cd run && PDK=ihp-sg13g2 ngspice -b hand-sizing-points.sp
```

## 1. Specification context

| figure | equation or source | value | unit | corner |
|---|---|---|---|---|
| closed-loop gain at code 8 (max gain) | G(8) = 10^(24/20) | 15.85 | V/V (24 dB) | all |
| feedback factor at code 8 | beta = 1/(1 + G) | 1/16.85 = 0.0593 | V/V | all |
| feedback factor at code 0 | beta = 1/(1 + 1) | 1/2 | V/V | all |
| load on each output | cload | 2 | pF | all |
| feedback network on each output | R_in + R_f (bench values 4 kohm + 63.4 kohm) | 67.4 | kohm | bench |
| bandwidth row | ac.bw_mhz at code 8 | >= 3 | MHz | every corner |
| GBW needed at code 8 | GBW >= 3 MHz x (1 + G) | >= 50.6 | MHz | every corner |
| GBW chosen | design intent, margin for ss_hot (Lunt architecture, section 5, equation 3) | 80 | MHz | tt |
| margin | 80 MHz / 50.6 MHz | 1.58 | - | tt |

The closed-loop bandwidth at code 8 is about beta x GBW. The bandwidth row needs GBW >= 50.6 MHz at every
corner. GBW at tt is set to 80 MHz so that ss_hot, with less iref, less gm/ID and more MIM capacitance,
keeps it above 50.6 MHz. This calculation covers tt only; ss_hot is not computed here.

## 2. Device points (re-derived)

The design intent quoted a sweep at VDS 0.6 V. Part A of the deck re-derives it with the devices' own
finger widths (VSB 0, VDS 0.6 V, tt, 27 C).

| point | quoted ID/W (uA/um) | deck ID/W (uA/um) | quoted gm/ID (1/V) | deck gm/ID (1/V) | deck gds/ID (1/V) | deck Vdsat (V) | deck lines |
|---|---|---|---|---|---|---|---|
| NMOS L 1 um, 24 um in 8 fingers, VGS 0.30 V | 1.8 | 1.22 | 15.1 | 16.9 | 0.514 | 0.131 | sw_n_l1_vgs300_* |
| NMOS L 1 um, 24 um in 8 fingers, VGS 0.40 V | 6.0 | 4.63 | 9.6 | 10.5 | 0.325 | 0.176 | sw_n_l1_vgs400_* |
| PMOS L 1 um, 24 um in 6 fingers, VSG 0.55 V | 1.7 | 1.76 | 9.0 | 8.96 | 0.070 | 0.201 | sw_p_l1_vsg550_* |
| PMOS L 0.3 um, 48 um in 12 fingers, VSG 0.55 V | 4.2 | 4.36 | 9.8 | 9.78 | 0.183 | 0.192 | sw_p_l03_vsg550_* |

- The PMOS points agree with the quoted ones within 4 %.
- The NMOS points do not: the deck gives 32 % less ID/W at VGS 0.30 V and 23 % less at 0.40 V.
- The NMOS ID/W at a given VGS depends on the finger width. A one-off op of single NMOS (L 1 um, VGS 0.30 V,
  VDS 0.6 V, tt, deck not committed) gave 1.03 uA/um for a 1 um finger, 1.22 uA/um for 3 um fingers
  and 2.51 uA/um for one 24 um finger. The finger width of the quoted sweep is not recorded.
- The design below uses the points at each device's own bias (Part B of the deck), not these.
- The table builder (Lunt architecture, section 4.2) sweeps one W. It will miss this width dependence unless
  it sweeps the finger width the layout draws. This is an open point for lunt tables.

## 3. First stage: gm1, I1, W/L

Part B of the deck holds one half of lunt_ota at its bias: M10 at 10 uA, M5 sinking the pair's tail,
M3 loading M1, M8 sinking the output that M6 drives, the output at 0.6 V and the pair's gates at 0.6 V.

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| I1 design intent | I_tail / 2 = 80 uA / 2 | 40 | uA | tt | - |
| I1 | I1 = I5 / 2 (mirror result, section 7) | 37.12 | uA | tt | m1_id_ua |
| ID/W | I1 / W, W = 24 um | 1.547 | uA/um | tt | m1_id_w_ua_um |
| gm/ID | - | 15.65 | 1/V | tt | m1_gm_id |
| gm1 | gm1 = (gm/ID) x I1 | 580.9 | uS | tt | m1_gm_us |
| W/L | W = I1 / (ID/W) at the design intent's 1.67 uA/um | 24 / 1 | um / um | tt | - |
| VGS | - | 0.352 | V | tt | m1_vgs_v |
| VSB (tail voltage) | - | 0.248 | V | tt | m1_vsb_v |
| Vth | - | 0.275 | V | tt | m1_vth_v |
| Cgg (cgg + cgsol + cgdol) | - | 147.3 | fF | tt | m1_cgg_ff |
| Cgg/W | - | 6.14 | fF/um | tt | m1_cgg_w_ff_um |
| fT | fT = gm / (2 pi Cgg) | 0.628 | GHz | tt | m1_ft_ghz |
| gds/ID | - | 0.629 | 1/V | tt | m1_gds_id |
| load M3: W/L | 12 um in 3 fingers / 1 um, as lunt_cmfb's diode M7 | 12 / 1 | um / um | - | - |
| load M3: ID/W | I3 / 12 um | 3.093 | uA/um | tt | m3_id_w_ua_um |
| load M3: gm/ID | - | 6.93 | 1/V | tt | m3_gm_id |
| load M3: gm3 | gm3 = (gm/ID) x I3 | 257.3 | uS | tt | m3_gm_us |
| load M3: gds/ID | - | 0.0764 | 1/V | tt | m3_gds_id |
| load M3: VSG (= vdd - cmc) | - | 0.622 | V | tt | m3_vsg_v |
| load M3: Cgg (cgg + cgsol + cgdol) | - | 104.4 | fF | tt | m3_cgg_ff |
| cmc at balance | - | 0.578 | V | tt | node_cmc_v |

gm1 is 3.2 % under the design intent's 0.6 mS because the tail mirror gives 74.2 uA, not 80 uA (section 7).

The loads M3 and M4 are 12 um / 1 um in 3 fingers. They mirror lunt_cmfb's diode M7 (12 um / 1 um,
3 fingers) 1:1 (section 15). The smaller gate also lowers the capacitance on cmc and gm3. gm3 sets the
common-mode loop's unity-gain frequency, UGF_cm = A_cmfb gm3 / (2 pi Cc); the capacitance on cmc sets
its pole, gm7 / C_cmc (section 15.4). The earlier loads were 24 um in 6 fingers. The deck as of commit
d83458f gave them, at tt: gm/ID 9.48 /V, gm3 351.7 uS, VSG 0.536 V, cmc 0.664 V. Now M3 runs at twice the
current density: gm/ID falls to 6.93 /V, gm3 by 27 %, and VSG rises by 86 mV.

## 4. Miller capacitor Cc

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| Cc design intent | Cc = gm1 / (2 pi GBW) = 0.6 mS / (2 pi x 80 MHz) | 1.194 | pF | tt | - |
| cmim area | 28.5 um x 28.5 um | 812.25 | um2 | - | - |
| Cc by the kit's figures | 812.25 um2 x 1.5 fF/um2 + 114 um x 0.04 fF/um | 1.223 | pF | tt | - |
| Cc simulated (cap_cmim at 1 MHz) | - | 1.2229 | pF | tt | c1_ff |
| GBW, simple | GBW = gm1 / (2 pi Cc) = 580.9 uS / (2 pi x 1.2229 pF) | 75.6 | MHz | tt | m1_gm_us, c1_ff |
| Cc,eff | Cc + (C1 + Cc)/(gm6 R2) + (C2 + Cc)/(gm6 R1) = 1222.9 + 78.9 + 41.5 fF | 1343.3 | fF | tt | section 5 and 9 |
| GBW | GBW = gm1 / (2 pi Cc,eff) | 68.8 | MHz | tt | - |

Cc,eff is the first-order coefficient of the two-stage transfer function divided by gm6 R1 R2; the two
extra terms come from the finite gains of the two stages (R1 38.20 kohm, R2 8.41 kohm, section 9).
GBW is the figure predicted for the check: 68.8 MHz. The simple formula overstates it by 10 %.

## 5. Second stage: gm6, p2, phase margin

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| I6 | I6 = I8 (mirror result, section 7) | 212.76 | uA | tt | m6_id_ua |
| ID/W | I6 / 48 um | 4.43 | uA/um | tt | m6_id_w_ua_um |
| gm/ID | - | 9.71 | 1/V | tt | m6_gm_id |
| gm6 | gm6 = (gm/ID) x I6 | 2066.7 | uS | tt | m6_gm_us |
| 1/gm6 | - | 483.9 | ohm | tt | m6_gm_us |
| VSG (= vdd - x) | - | 0.552 | V | tt | m6_vsg_v |
| Cgg of M6 | cgg + cgsol + cgdol | 126.4 | fF | tt | m6_cgg_ff |
| fT of M6 | gm / (2 pi Cgg) | 2.60 | GHz | tt | m6_ft_ghz |
| C1 (x node) | Cgg6 + C_drain(M1) + C_drain(M3) = 126.4 + 14.7 + 7.8 fF | 148.9 | fF | tt | m6_cgg_ff, m1_cdrain_ff, m3_cdrain_ff |
| C2 (output) | cload + C_drain(M6) + C_drain(M8) = 2000 + 26.4 + 24.0 fF | 2050.5 | fF | tt | m6_cdrain_ff, m8_cdrain_ff |
| p2 | p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)) = 2.527e-15 / 2.995e-24 | 8.44e8 rad/s = 134.3 | MHz | tt | - |
| p2 / GBW | 134.3 / 68.8 | 1.95 | - | tt | - |

C_drain is PSP's cjd + cgdol + cdd. The feedback resistors (63.4 kohm) add no capacitance at p2 that counts.
C2 leaves out the gate of lunt_cmfb's 24 um sensing device on each output: at most its Cgg, 127.1 fF at tt
(cf_m3_cgg_ff), 6.4 % of cload; with it p2 is 126.9 MHz (section 15.4). The phase margins below leave it out.

Phase margin. The loop gain is
T(s) = beta A0 (1 + s/wz) / ((1 + s/w1)(1 + s/wp2)(1 + s/wp3)(1 + s/win)),
with A0 = 385.8 (section 9), w1 = 2 pi GBW / A0 (f1 = 178.4 kHz), the nulling zero wz and the pole
wp3 of section 6, and win the input pole of the feedback network, 1/(2 pi (R_in || R_f) Cgg1).
The crossover is found where |T| = 1; PM = 180 deg + arg T there.

| case | f_in (input pole) | crossover | PM | unit | corner |
|---|---|---|---|---|---|
| beta = 1/16.85, constant | - | 4.08 MHz | 91.8 | deg | tt |
| beta = 1/16.85, R_in 4 kohm, R_f 63.4 kohm (3.76 kohm, 147.3 fF) | 287 MHz | 4.08 MHz | 91.0 | deg | tt |
| beta = 1/2, constant | - | 34.0 MHz | 84.8 | deg | tt |
| beta = 1/2, R_in = R_f = 33.7 kohm (16.85 kohm, 147.3 fF) | 64.1 MHz | 30.7 MHz | 59.8 | deg | tt |

The constant-beta figures are the design intent's estimate. The input pole at beta = 1/2 costs 25 deg at tt: this is
the Design review of the Lunt plan, finding B1. The loop_phase_margin row (>= 45 deg) is judged at each code
and corner by the loop bench, which is not built yet; ff_cold is not computed here.

## 6. Nulling resistor

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| Rz (rppd 1 um x 4.5 um, b 0) | 260 ohm/sq x 4.5 um / 1.006 um + 2 x 35 ohm um / 1 um | 1233 | ohm | tt | - |
| Rz simulated | - | 1226.1 | ohm | tt | r1_ohm |
| zero | fz = 1 / (2 pi Cc (Rz - 1/gm6)) = 1 / (2 pi x 1.2229 pF x 742.2 ohm) | 175.3 (left half-plane) | MHz | tt | r1_ohm, c1_ff, m6_gm_us |
| Rz that puts the zero on p2 | Rz = 1/gm6 + 1/(wp2 Cc) | 1453 | ohm | tt | - |
| third pole | fp3 = 1 / (2 pi Rz C1) | 871.8 | MHz | tt | - |

The zero lies beyond p2 (175.3 MHz against 134.3 MHz), as the design intends.

## 7. Mirrors and currents

All mirrors are units of M10 (2 um x 1 um). Each unit's current follows its VDS through gds/ID.

| branch | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| M10 (bias diode) | iref | 10.00 | uA | tt | m10_id_ua |
| M10 VGS (the mirror gate) | - | 0.419 | V | tt | m10_vgs_v |
| M5 (tail, 8 units) design intent | 8 x 10 uA | 80 | uA | tt | - |
| M5 by gds/ID | 80 uA x (1 + 0.519 /V x (0.248 V - 0.419 V)) | 72.9 | uA | tt | m5_gds_id, m5_vds_v, m10_vgs_v |
| M5 simulated point | - | 74.24 | uA | tt | m5_id_ua |
| M1, M2 (pair) | I5 / 2 | 37.12 | uA | tt | m1_id_ua |
| M3, M4 (loads) | = I1, held by the common-mode loop | 37.12 | uA | tt | m3_id_ua |
| M8, M9 (sinks, 20 units) design intent | 20 x 10 uA | 200 | uA | tt | - |
| M8, M9 by gds/ID | 200 uA x (1 + 0.307 /V x (0.600 V - 0.419 V)) | 211.1 | uA | tt | m8_gds_id, m8_vds_v, m10_vgs_v |
| M8, M9 simulated point | - | 212.76 | uA | tt | m8_id_ua |
| M6, M7 | = I8 | 212.76 | uA | tt | m6_id_ua |
| total from vdd, iref included | iref + I5 + 2 I8 = 10 + 74.24 + 2 x 212.76 | 509.8 | uA | tt | - |
| total, design intent | 10 + 80 + 2 x 200 | 490 | uA | tt | - |
| OTA limit | - | <= 1100 | uA | 1.2 V | - |

The predicted currents are the simulated points; the gds/ID estimates agree with them within 2 %.
The supply_current row (<= 1.5 mA) is for the whole lunt_vga; lunt_ota takes 509.8 uA of it at tt,
lunt_cmfb another 75.4 uA (section 15.1).

## 8. Headroom at tt (VDS - Vdsat >= 50 mV)

PSP prints VDS, VGS and Vdsat (vdss) of a PMOS as magnitudes; the table uses them as printed.

| device | VDS | Vdsat | VDS - Vdsat | unit | corner | deck lines |
|---|---|---|---|---|---|---|
| M1, M2 | 0.400 | 0.139 | 261 | mV | tt | m1_vds_v, m1_vdsat_v |
| M3, M4 | 0.552 | 0.245 | 307 | mV | tt | m3_vsd_v, m3_vdsat_v |
| M5 | 0.248 | 0.184 | 64 | mV | tt | m5_vds_v, m5_vdsat_v |
| M6, M7 | 0.600 | 0.193 | 407 | mV | tt | m6_vsd_v, m6_vdsat_v |
| M8, M9 | 0.600 | 0.184 | 416 | mV | tt | m8_vds_v, m8_vdsat_v |
| M10 (diode) | 0.419 | 0.184 | 235 | mV | tt | m10_vgs_v, m10_vdsat_v |

M5 has 14 mV over the 50 mV limit at tt. Its VDS is vcm - VGS1 = 0.6 V - 0.352 V. At ss_cold VGS1 rises
and M5 is expected under the limit; that corner is not computed here. The loads M3 and M4 lose 52 mV of
headroom to their smaller width (359 mV with 24 um, deck as of commit d83458f) and keep 307 mV.
lunt_cmfb's headroom is in section 15.5.

## 9. DC gain

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| gds1 | (gds/ID)1 x I1 = 0.629 /V x 37.12 uA | 23.34 | uS | tt | m1_gds_id |
| gds3 | 0.0764 /V x 37.12 uA | 2.84 | uS | tt | m3_gds_id |
| gds6 | 0.182 /V x 212.76 uA | 38.78 | uS | tt | m6_gds_id |
| gds8 | - | 65.26 | uS | tt | m8_gds_us |
| feedback network | 1 / 67.4 kohm | 14.84 | uS | bench | - |
| R1 | 1 / (gds1 + gds3) | 38.20 | kohm | tt | - |
| R2 | 1 / (gds6 + gds8 + 1/67.4 kohm) | 8.41 | kohm | tt | - |
| A1 | gm1 R1 = 580.9 uS x 38.20 kohm | 22.19 | V/V | tt | - |
| A2 | gm6 R2 = 2066.7 uS x 8.41 kohm | 17.38 | V/V | tt | - |
| A2 unloaded | gm6 / (gds6 + gds8) | 19.86 | V/V | tt | - |
| A0 | A1 A2 | 385.8 (51.7 dB) | V/V | tt | - |
| A0 unloaded | - | 440.8 (52.9 dB) | V/V | tt | - |

M1's gds (NMOS, L 1 um, 0.63 /V at VDS 0.40 V) takes 89 % of the first stage's output conductance;
M8's gds takes 55 % of the second stage's. Both are NMOS at L 1 um.

## 10. Loop gain at 100 kHz at 24 dB and the gain error

| figure | equation | value | unit | corner |
|---|---|---|---|---|
| T0 | beta A0 = 385.8 / 16.85 | 22.90 | V/V | tt |
| f1 | GBW / A0 = 68.8 MHz / 385.8 | 178.4 | kHz | tt |
| T(100 kHz) | T0 / (1 + j 100 kHz / f1) | 19.97 at -29.3 deg | V/V | tt |
| closed-loop gain, relative | abs(T / (1 + T)) at 100 kHz | 0.9579 | V/V | tt |
| gain error of the OTA at 100 kHz, 24 dB | 20 log10 of that | -0.374 | dB | tt |
| gain error at DC | 20 log10 (T0 / (1 + T0)) | -0.371 | dB | tt |

This is a known concern for the gain_error row (-0.4 .. 0.4 dB at each code, at every corner).
At tt the OTA's finite loop gain alone takes -0.374 dB of the 0.4 dB at codes 8 to 15.
The ladder's quantisation (up to 0.1 dB by design equation 2) and the switches come on top.
At ss_hot A0 and GBW fall, and the error grows. The row is expected to fail at codes 8 to 15 with these sizes.
Ways out, not applied here: a loop gain about twice as high at 100 kHz (T(100 kHz) >= 40 gives about
-0.2 dB), through longer L of M1 and M8 or a gain-boosted first stage; or a ladder ratio set to
G (1 + 1/T0), which corrects tt only, since T0 moves over the corners.

## 11. Input-referred noise at 100 kHz

Differential, input-referred, white and flicker from PSP's sid and sfl (sfl is the flicker density at 1 Hz,
falling as 1/f; PSP's exponent ef is 1 for both devices):

vn^2 = 2 (S_I1 + S_I3) / gm1^2, with S_I = sid + sfl / f at f = 100 kHz.

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| sid, M1 | - | 7.24e-24 | A^2/Hz | tt | m1_sid |
| sid, M3 | - | 6.34e-24 | A^2/Hz | tt | m3_sid |
| sfl, M1 | at 1 Hz | 3.040e-18 | A^2/Hz | tt | m1_sfl |
| sfl, M3 | at 1 Hz | 4.687e-18 | A^2/Hz | tt | m3_sfl |
| flicker corner, M1 | sfl / sid | 420 | kHz | tt | - |
| flicker corner, M3 | sfl / sid | 739 | kHz | tt | - |
| white noise, input-referred | sqrt(2 (sid1 + sid3)) / gm1 | 9.0 | nV/rtHz | tt | - |
| white and flicker at 100 kHz | sqrt(2 (S_I1 + S_I3)) / gm1 | 23.2 | nV/rtHz | tt | - |
| share of M1 / M3 in the total | S_I1 = 3.76e-23, S_I3 = 5.32e-23 A^2/Hz at 100 kHz | 41 / 59 | % | tt | - |
| M6 referred to the input | sqrt(2 S_I6) / (gm6 A1) | 1.4 | nV/rtHz | tt | m6_sid, m6_sfl |

The loads' new size moves both parts of M3's noise. Against the deck as of commit d83458f (24 um in
6 fingers: sid 8.42e-24 A^2/Hz, sfl 3.615e-18 A^2/Hz, flicker corner 429 kHz, tt):
- sid falls to 0.75 times, with gm3 (0.73 times): the white estimate falls from 9.6 to 9.0 nV/rtHz.
- sfl rises 1.30 times: the gate area halves (24 um2 to 12 um2) and gm3 falls. A flicker current that
  scales as gm3^2 / (W L) alone would rise 1.07 times; PSP gives more at this bias. This calculation does
  not separate the two.
- M3's share of the noise at 100 kHz rises from 54 % to 59 %; the total rises from 22.1 to 23.2 nV/rtHz.

The white estimate is 9.0 nV/rtHz. Flicker dominates at 100 kHz: both flicker corners are above 400 kHz.
The OTA alone then gives 23.2 nV/rtHz at tt. The input_noise row allows 20 nV/rtHz for all of lunt_vga,
resistors and switches included. With these sizes the row cannot be met.
Flicker density falls as 1/(W L). To bring the OTA to 12 nV/rtHz with the same gm1, the flicker power
of M1 and M3 must fall by a factor of 7.2: gate areas about seven times the present ones (M1 24 um2,
M3 12 um2). A larger M3 also loads cmc (section 15.4), and M7 of lunt_cmfb must grow with it to keep the
1:1 mirror.
This calculation does not change the sizes: it is a redesign for `lunt size` (design equations 1 and 4).

## 12. Power-up note: cmc and the latch

cmc sets the whole current of the loads M3 and M4; no fixed current source sits beside them.
So the common-mode loop controls the first stage's balance over its full range, and each rail of cmc is
a state of its own:

- cmc at vdd. M3 and M4 carry nothing. The pair discharges x1, x2 and the tail towards vss.
  M6 and M7 are fully on. Both outputs go high.
- cmc at vss. M3 and M4 are fully on. x1 and x2 rise to vdd. M6 and M7 are off.
  M8 and M9 pull both outputs to vss.

One-off op runs of benches/ota_op.sp on the hand netlist, with the ideal loop replaced by a fixed cmc (tt,
decks not committed, with the earlier 24 um loads; not repeated with 12 um), gave: cmc = 1.2 V: both outputs at 1.176 V, M1's VDS 0.5 uV, 514.8 uA from vdd;
cmc = 0 V: both outputs at 4.0 mV, 83.6 uA from vdd.

The loop's sense is: output common mode too high, cmc falls. It pulls the amplifier out of either state
only if lunt_cmfb senses the outputs there. Outputs near vss turn off an NMOS sensing pair; outputs near
vdd turn off a PMOS one. With its sensing off, lunt_cmfb's output goes where its own bias takes it.
If that is the rail of the state, the state holds: a latch.

The second review of the plan (case S1 of the design review table) describes the state with both outputs low:
the first-stage loads hold x1 and x2 at vdd and the sinks M8, M9 hold the outputs at 0 V. In this OTA that
state comes with cmc low (loads fully on). It ends only if lunt_cmfb then drives cmc up, towards vdd, which
turns M3 and M4 off; the pair, weakly on with its gates near 0.3 V, then pulls x1 and x2 down and M6, M7
lift the outputs. cmc sets the whole load current, so cmc at vdd leaves no load current at all: the
restart the review asks for is possible. The rule for lunt_cmfb: with its sensing inputs below their
range, its output goes to vdd, never to vss. lunt_cmfb meets the rule at its DC point with both outputs
at 0 V: cmc at 1.165 V (section 15.6). tests/startup.test ramps vdd from 0 V at code 0 with every node at
0 V around the extracted lunt_ota and lunt_cmfb: 40 us after the ramp the output common mode lies between
0.5978 and 0.5992 V at the seven corners (run 2026-12-19, section 15.6). The start-up through lunt_vga's
ladders and lunt_dec is open (lunt:part:bench_startup).

## 13. Predicted at tt

These figures are also in blocks/lunt_vga/hand-predictions.json, which tests/ota_op_two_simulations.test reads.
lunt_cmfb's figures (section 15) are not in that file.

| figure | key | value | unit | corner |
|---|---|---|---|---|
| total supply current, iref included | idd_total_ua | 509.8 | uA | tt |
| M5 (tail) | branch_ua.M5 | 74.24 | uA | tt |
| M8 | branch_ua.M8 | 212.76 | uA | tt |
| M9 | branch_ua.M9 | 212.76 | uA | tt |
| M6 | branch_ua.M6 | 212.76 | uA | tt |
| M7 | branch_ua.M7 | 212.76 | uA | tt |
| M1 | branch_ua.M1 | 37.12 | uA | tt |
| M2 | branch_ua.M2 | 37.12 | uA | tt |
| M3 | branch_ua.M3 | 37.12 | uA | tt |
| M4 | branch_ua.M4 | 37.12 | uA | tt |
| M10 | branch_ua.M10 | 10.00 | uA | tt |
| GBW | gbw_mhz | 68.8 | MHz | tt |
| GBW, simple formula | gbw_simple_mhz | 75.6 | MHz | tt |
| gm1 | gm1_us | 580.9 | uS | tt |
| DC gain, loaded by 67.4 kohm | a0_db | 51.7 | dB | tt |
| phase margin, beta 1/16.85 (4 kohm, 63.4 kohm) | pm_deg_beta_1_16p85 | 91.0 | deg | tt |
| phase margin, beta 1/2 constant | pm_deg_beta_1_2_constant | 84.8 | deg | tt |
| loop gain at 100 kHz, 24 dB | loop_gain_100khz_24db | 20.0 | V/V | tt |
| gain error at 100 kHz, 24 dB | gain_error_100khz_24db_db | -0.374 | dB | tt |
| input-referred white noise | vn_in_white_nv | 9.0 | nV/rtHz | tt |
| input-referred noise at 100 kHz, flicker included | vn_in_100khz_nv | 23.2 | nV/rtHz | tt |

## 14. Against simulation

- Operating point: benches/ota_op.sp (closed loop, gain 15.85, ideal common-mode loop) is run by
  tests/ota_op_two_simulations.test; that test compares the supply current and each branch current with the table above
  within 15 % and checks each device's headroom. Its run of 2026-12-19 on the extracted and the schematic
  netlist, both with the 12 um loads, passed 51 of 51 tests (idd_total_ua 509.76 uA on both, ratio 0.9999).
- Loop gain, phase margin, GBW and noise: one-off AC, loop (double injection at the outputs) and noise runs
  of the hand netlist at tt, decks not committed, agreed with sections 4, 5, 10 and 11 within 10 %.
  Those runs had the earlier loads M3, M4 (24 um, 6 fingers) and have not been repeated with 12 um.
  They stand in until the loop, ac and noise benches of the Lunt architecture, section 7, exist.
- Common-mode loop: tests/cm_loop.test (section 15.7). Start-up: tests/startup.test (section 15.6).

## 15. lunt_cmfb

lunt_cmfb (cells.lunt_cmfb in blocks/lunt_vga/hand-sizes.json) was a differential-difference sense amplifier
in this hand calculation. Its linear range proved too small (section 15.2), and the template
lunt/topology/fd_miller/lunt_cmfb.sch now draws a resistive average of the outputs into one pair, sized by
lunt size (sizing log, equation 8). This section keeps the earlier topology. M1 and M2 are NMOS tails of 4 mirror units of lunt_ota's
M10 each, on the iref line; lunt_cmfb has no diode of its own. M3 (gate outp) and M4 (gate vcm) share
tail t1; M5 (gate outn) and M6 (gate vcm) share tail t2. The drains of M3 and M5 go into the PMOS diode
M7 at cmc, those of M4 and M6 into the PMOS diode M8 at nd. lunt_ota's loads M3 and M4 mirror M7 1:1.
The sensing devices M3, M4, M5 and M6 are 24 um / 1 um in 8 fingers of 3 um; they were 6 um in 2 fingers,
and section 15.5 gives the reason for the change.

The current into M7 is I_t + g (vocm - vcm), with I_t one tail's current and g the gm of one sensing
device: each pair moves g/2 per volt of its own input, and the two pairs add. The sense is: output common
mode too high, more current into M7, cmc falls, lunt_ota's loads carry more, x1 and x2 rise, the outputs
fall. Part D of the deck holds lunt_cmfb at balance: outp = outn = vcm = 0.6 V, tails on M10's gate line.

### 15.1 Currents

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| tail M1, M2, design intent | 4 x 10 uA | 40 | uA | tt | - |
| tail VDS (node t1, t2) | vcm - VGS3 = 0.6 V - 0.3208 V | 0.2792 | V | tt | cf_t1_v, cf_m3_vgs_v |
| tail by gds/ID | 40 uA x (1 + 0.478 /V x (0.2792 V - 0.419 V)) | 37.3 | uA | tt | cf_m1_gds_id, cf_m1_vds_v, m10_vgs_v |
| I_t, simulated point | - | 37.69 | uA | tt | cf_m1_id_ua, cf_m2_id_ua |
| M3, M4, M5, M6 | I_t / 2 | 18.85 | uA | tt | cf_m3_id_ua, cf_m4_id_ua, cf_m5_id_ua |
| M7 (diode at cmc) | I3 + I5 = I_t | 37.69 | uA | tt | cf_m7_id_ua |
| M8 (diode at nd) | I4 + I6 = I_t | 37.69 | uA | tt | cf_m8_id_ua |
| lunt_cmfb from vdd | I7 + I8 = 2 I_t | 75.4 | uA | tt | cf_idd_ua |
| lunt_ota and lunt_cmfb from vdd, iref included | 509.8 uA + 75.4 uA | 585.2 | uA | tt | - |
| lunt_cmfb's share of the supply_current row | 75.4 uA / 1.5 mA | 5.0 | % | tt | - |

The tails sit at VDS 0.2792 V against the 0.419 V of M10's diode, so each gives 37.69 uA, not 40 uA.
The gds/ID estimate, taken at the tail's own VDS, is 1.0 % under the simulated point; the figures below use
the point. iref is counted once: lunt_cmfb draws no current from the iref line.
With the 6 um sensing devices the tails sat at VDS 0.2045 V and gave 36.19 uA each; lunt_cmfb then took
72.4 uA. Here and below, "6 um deck" is this deck with M3..M6 at 6 um in 2 fingers, run 2026-12-19 (that
version is not committed).

### 15.2 Sense gain

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| gm/ID of a sensing device (M3) | - | 19.28 | 1/V | tt | cf_m3_gm_id |
| g (gm of one sensing device) | (gm/ID) x I3 = 19.28 /V x 18.85 uA | 363.4 | uS | tt | cf_m3_gm_us |
| gds3 (gds of one sensing device) | (gds/ID) x I3 = 0.877 /V x 18.85 uA | 16.54 | uS | tt | cf_m3_gds_us, cf_m3_gds_id |
| gm/ID of M7 | - | 6.90 | 1/V | tt | cf_m7_gm_id |
| gm7 | (gm/ID) x I7 = 6.90 /V x 37.69 uA | 260.0 | uS | tt | cf_m7_gm_us |
| gds7 | - | 2.41 | uS | tt | cf_m7_gds_us |
| A_cmfb (vocm to cmc, inverting) | g / gm7 = 363.4 uS / 260.0 uS | 1.398 | V/V | tt | - |
| A_cmfb with the drains of M3 and M5 on cmc | g / (gm7 + gds7 + 2 gds3) = 363.4 uS / (260.0 + 2.4 + 33.1) uS | 1.230 | V/V | tt | - |
| slope of cmc against outp = outn at 0.6 V (Part E) | (cmc at 0.601 V - cmc at 0.599 V) / 2 mV | -1.259 | V/V | tt | cfe_dcmc_dvocm |
| M7: VSG (= vdd - cmc) | - | 0.6234 | V | tt | cf_m7_vsg_v |
| cmc at balance (outp = outn = vcm) | - | 0.5766 | V | tt | cf_cmc_v |

The wider sensing devices run at 1.56 times the gm/ID of the 6 um ones (12.39 /V, g 224.2 uS, A_cmfb
0.881; 6 um deck). g / gm7 counts M7's diode alone at cmc. The drains of M3 and M5 also load cmc: they
sit at VDS 0.297 V with gds/ID 0.877 /V. With them A_cmfb is 1.230, 2.3 % under the slope of Part E.
The calculation does not separate that rest. Section 15.4 uses g / gm7 for the simple figures and the
slope, 1.259, for the others.

The slope falls with the differential output. One-off op runs of lunt_cmfb alone (tails on M10's diode at
10 uA, outp = 0.6 V + vd/2, outn = 0.6 V - vd/2, vcm 0.6 V, slope from outp and outn moved together by
+-1 mV; tt, 2026-12-19, decks not committed) gave:

| vd = outp - outn (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | unit | corner |
|---|---|---|---|---|---|---|---|
| slope, 24 um sensing devices | 1.259 | 1.097 | 0.680 | 0.280 | 0.104 | V/V | tt |
| cmc, 24 um | 0.5766 | 0.5760 | 0.5740 | 0.5712 | 0.5685 | V | tt |
| slope, 6 um sensing devices | 0.854 | 0.813 | 0.693 | 0.505 | 0.291 | V/V | tt |
| cmc, 6 um | 0.5824 | 0.5820 | 0.5808 | 0.5786 | 0.5756 | V | tt |

The thd row of blocks/lunt_vga/datasheet.yaml drives 0.8 Vppd, so vd reaches +-0.4 V. There the 24 um
pairs keep 8 % of their slope at balance; the 6 um pairs kept 34 %. The higher gm/ID narrows each pair's
input range. cmc also falls with vd, by 8.1 mV at 0.4 V (6.8 mV at 6 um), and the loop answers with a
lower output common mode. No run in this file covers the common-mode loop at that swing; it is open.

### 15.3 Static output common-mode error

At balance M7 carries I_t = 37.69 uA. lunt_ota's M3 must carry M1's current, 37.12 uA, at VSD 0.552 V.
At the cmc this needs, M7 sits at VSD = VSG = 0.622 V and carries 37.30 uA, more than M3. The tails give
more than that. The residue dI is negative, and the loop removes it by lowering the output common mode:
dV = dI / g.

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| cmc that lunt_ota needs | Part B | 0.5781 | V | tt | node_cmc_v |
| M7's current at that cmc (VSG 0.622 V) | copy of M7, drain on gate | 37.30 | uA | tt | cf_m7_need_ua |
| part from the tails | M1's current - I_t = 37.12 uA - 37.69 uA (tail VDS 0.279 V against M5's 0.248 V) | -0.58 | uA | tt | m1_id_ua, cf_m1_id_ua |
| part from the mirror's drain voltages | 37.30 uA - 37.12 uA (M7's VSD 0.622 V against M3's 0.552 V) | +0.18 | uA | tt | cf_m7_need_ua, m3_id_ua |
| residue dI | 37.30 uA - 37.69 uA | -0.395 | uA | tt | cf_m7_need_ua, cf_m1_id_ua |
| dV, small-signal | dI / g = -0.395 uA / 363.4 uS | -1.09 | mV | tt | - |
| dV from the slope | (0.5781 V - 0.5766 V) / -1.259 | -1.20 | mV | tt | node_cmc_v, cf_cmc_v, cfe_dcmc_dvocm |
| dV, large-signal | outp = outn swept until lunt_cmfb's cmc = 0.5781 V (Part E) | -1.20 | mV | tt | cfe_vocm_v, cfe_dv_mv |
| output common mode | vcm + dV | 0.5988 | V | tt | cfe_vocm_v |

The output common mode sits below vcm: the tails give more than M7 must carry, and only a lower vocm
steers less of the tails into M7. dI / g leaves out the drains of M3 and M5 (section 15.2); the slope
counts them and agrees with the sweep. With the 6 um sensing devices the tails sat at VDS 0.204 V, gave
less than M7 had to carry, and the error was +5.04 mV (6 um deck). The run of section 15.7 gives
vocm_v = 0.5988 V at tt, 1.2 mV below vcm; the large-signal hand figure is 1.00 times that.

### 15.4 Common-mode loop: hand calculation

A change of cmc moves each of lunt_ota's loads by gm3 per volt into its x node. The Miller capacitor Cc
of that side carries the current to its output. lunt_cmfb returns A_cmfb per volt of output common mode
to cmc. So T_cm(s) = A_cmfb gm3 / (s Cc), up to the pole at cmc and p2.

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| gm3 | section 3 | 257.3 | uS | tt | m3_gm_us |
| Cc | section 4 | 1.2229 | pF | tt | c1_ff |
| UGF_cm | A_cmfb gm3 / (2 pi Cc) = 1.398 x 257.3 uS / (2 pi x 1.2229 pF) | 46.8 | MHz | tt | - |
| C_cmc, gates | Cgg(M3) + Cgg(M4) of lunt_ota + Cgg(M7) = 104.4 + 104.4 + 104.3 fF | 313.2 | fF | tt | m3_cgg_ff, cf_m7_cgg_ff |
| C_cmc, drains | C_drain of M7 + lunt_cmfb's M3 and M5 = 7.6 + 14.9 + 14.9 fF | 37.4 | fF | tt | cf_m7_cdrain_ff, cf_m3_cdrain_ff |
| C_cmc | 313.2 fF + 37.4 fF | 350.6 | fF | tt | - |
| p_cmc | gm7 / (2 pi C_cmc) = 260.0 uS / (2 pi x 350.6 fF) | 118.0 | MHz | tt | cf_m7_gm_us |
| p2 of lunt_ota | section 5 | 134.3 | MHz | tt | - |
| PM | 90 - atan(UGF_cm / p_cmc) - atan(UGF_cm / p2) = 90 - 21.6 - 19.2 | 49.1 | deg | tt | - |

C_drain is PSP's cjd + cgdol + cdd. The drains of the 24 um sensing devices are 3.5 times those of the
6 um ones (4.2 fF each), so C_cmc now counts them; with the gates alone p_cmc is 132.1 MHz. The wiring
between the cells is not counted.

The current that cmc steers enters the x nodes, where M1's signal current enters. From there to the output
the common-mode path has the same second stage, Cc and Rz as the differential path, so the zero and the
third pole of section 6 are in T_cm too. With them and with the slope of section 15.2 for A_cmfb:
T_cm(s) = A_cmfb gm3 / (s Cc) x (1 + s/wz) / ((1 + s/wcmc)(1 + s/wp2)(1 + s/wp3)).
The crossover is found where |T_cm| = 1; PM = 180 deg + arg T_cm there.

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| A_cmfb | slope of Part E (section 15.2) | 1.259 | V/V | tt | cfe_dcmc_dvocm |
| integrator's unity-gain frequency | 1.259 x 257.3 uS / (2 pi x 1.2229 pF) | 42.2 | MHz | tt | m3_gm_us, c1_ff |
| zero, third pole | section 6 | 175.3, 871.8 | MHz | tt | - |
| crossover | abs(T_cm) = 1 | 39.3 | MHz | tt | - |
| PM | 90 - 18.4 (p_cmc) - 16.3 (p2) + 12.6 (zero) - 2.6 (third pole) | 65.3 | deg | tt | - |

Each output also carries the gate of one sensing device: Cgg 127.1 fF (cf_m3_cgg_ff), 6.4 % of cload.
Section 5's C2 leaves it out. The full Cgg is an upper bound: the source t1 follows the gate in part.
With it in C2, p2 is 126.9 MHz and the second PM above is 64.5 deg.

### 15.5 Headroom at tt (VDS - Vdsat >= 50 mV)

| device | VDS | Vdsat | VDS - Vdsat | unit | corner | deck lines |
|---|---|---|---|---|---|---|
| M1, M2 (tails) | vcm - VGS3 = 0.2792 | 0.184 | 95 | mV | tt | cf_m1_vds_v, cf_m1_vdsat_v |
| M3, M5 | cmc - t1 = 0.297 | 0.126 | 171 | mV | tt | cf_m3_vds_v, cf_m3_vdsat_v |
| M4, M6 | nd - t1 = 0.297 | 0.126 | 171 | mV | tt | cf_m4_vds_v, cf_m4_vdsat_v |
| M7, M8 (diodes) | VSD = VSG = 0.623 | 0.246 | 377 | mV | tt | cf_m7_vsg_v, cf_m7_vdsat_v, cf_m8_vsg_v, cf_m8_vdsat_v |

The tails M1 and M2 keep 45 mV over the 50 mV limit at tt. Their VDS is vcm less the sensing devices'
VGS, 0.3208 V at 18.85 uA with the source at 0.2792 V.

This is the reason for the 24 um sensing devices. At 6 um in 2 fingers the tails had 20 mV of headroom
at tt (VDS 0.2045 V, VGS3 0.3955 V; 6 um deck), 30 mV short of the limit. A wider sensing pair runs at
a higher gm/ID and a lower VGS, which lifts the tails' drain node t1. One-off runs of benches/cm_loop.sp
on the schematic netlists with M3..M6 at each width (2026-12-19, not committed) gave the tails' headroom:

| M3..M6 width | tt | ss_cold | ff_cold | ss_hot | unit |
|---|---|---|---|---|---|
| 6 um | 22 | 5 | 69 | - | mV |
| 12 um | 62 | 36 | 104 | - | mV |
| 24 um | 94 | 61 | 131 | 57 | mV |

24 um was taken: of the three widths it alone keeps the tails 50 mV over Vdsat at ss_cold. At tt the
sweep's 94 mV and the deck's 95 mV agree within 1 mV. The other corners (ff_hot, sf, fs) are not in the
sweep. The sensing devices themselves lose headroom: 171 mV against 217 mV at 6 um (6 um deck), still
121 mV over the limit. The costs of the change are in sections 15.2 (input range), 15.4 (capacitance
on cmc and on each output) and 15.7 (phase margin).

### 15.6 Start-up rule

Outputs below the pairs' range turn M3 and M5 off and leave M7 without current. Both tails then flow
through M4 and M6 into M8. With no current, M7 lets cmc rise towards vdd, and cmc at vdd turns lunt_ota's
loads off. This is the restart from both outputs low (section 12; second review of the plan, case S1).
Part F of the deck holds lunt_cmfb with outp = outn = 0 V and vcm = 0.6 V:

| figure | equation | value | unit | corner | deck line |
|---|---|---|---|---|---|
| cmc | - | 1.165 | V | tt | cfl_cmc_v |
| M7 | - | 51.0 | pA | tt | cfl_m7_id_ua |
| M8 | - | 73.97 | uA | tt | cfl_m8_id_ua |
| lunt_ota's M3 with its gate on that cmc, VSD 0.6 V | - | 68.8 | pA | tt | cfl_ota_m3_id_ua |

So with both outputs low, lunt_ota's loads carry no current and the input pair can pull x1 and x2 down.
At 6 um cmc sat at 1.174 V (6 um deck); the wider sensing devices leave the rule met.

Run: tests/startup.test, 2026-12-19. It runs benches/startup.sp on the extracted lunt_ota and lunt_cmfb
with the 24 um sensing devices (build/extracted/), one ngspice process a corner, one thread: vdd and iref
ramped from 0 V in 10 us, every node at 0 V at the start (uic), vcm present from the start, the gain of
code 0 with 33.7 kohm input and feedback resistors, 2 pF on each output. vocm_v and vod_mv are the output
common mode and the differential output 40 us after the ramp.

| corner | vocm_v (V) | vod_mv (mV) |
|---|---|---|
| tt | 0.5988 | below 1e-7 |
| ss_hot | 0.5978 | below 1e-7 |
| ss_cold | 0.5988 | below 1e-7 |
| ff_hot | 0.5991 | below 1e-7 |
| ff_cold | 0.5992 | below 1e-7 |
| sf | 0.5987 | below 1e-7 |
| fs | 0.5988 | below 1e-7 |

Every vocm_v lies within 0.6 V +- 30 mV and within 0.1 mV of the same corner's vocm_v in section 15.7.
The same test swaps lunt_cmfb for a stand-in loop that holds cmc at vss while the output common mode is
below 0.3 V: at tt its outputs stay low, vocm_v 0.004 V. The bench thus shows the latch that the rule
avoids. The start-up through lunt_vga's ladders and lunt_dec is open (lunt:part:bench_startup).

### 15.7 The common-mode loop against simulation

Run: tests/cm_loop.test, 2026-12-19. It runs benches/cm_loop.sp on the extracted lunt_ota and lunt_cmfb
with the 24 um sensing devices (build/extracted/), one ngspice process a corner, one thread: lunt_vga's
closed loop at gain 15.85 (4 kohm and 63.4 kohm ideal resistors), 2 pF on each output. vocm_v is the
output common mode; cm_t0_db, cm_ugf_mhz and cm_pm_deg are the common-mode loop gain at 10 kHz, its
unity-gain frequency and its phase margin, from Middlebrook double injection at the cmc port; cm_os_pct is
the overshoot of the output common mode after a 10 mV step of lunt_cmfb's vcm input. predicted_os_pct is
the overshoot that cm_pm_deg predicts by the second-order relation (lunt::check::overshoot_from_pm).

| corner | vocm_v (V) | cm_t0_db (dB) | cm_ugf_mhz (MHz) | cm_pm_deg (deg) | cm_os_pct (%) | predicted_os_pct (%) |
|---|---|---|---|---|---|---|
| tt | 0.5988 | 52.58 | 37.49 | 61.9 | 3.49 | 7.19 |
| ss_hot | 0.5979 | 49.16 | 22.72 | 67.2 | 0.72 | 3.17 |
| ss_cold | 0.5988 | 52.08 | 37.74 | 66.8 | 1.08 | 3.41 |
| ff_hot | 0.5991 | 53.85 | 34.82 | 57.8 | 6.55 | 10.67 |
| ff_cold | 0.5992 | 54.12 | 55.27 | 56.2 | 8.24 | 12.11 |
| sf | 0.5987 | 51.96 | 37.11 | 61.9 | 3.48 | 7.14 |
| fs | 0.5989 | 52.99 | 37.95 | 61.9 | 3.44 | 7.20 |

By these figures every corner lies within the test's limits: vocm_v within 0.6 V +- 30 mV (largest
offset 2.1 mV, ss_hot) and cm_pm_deg at least 45 deg (lowest 56.2 deg, ff_cold). The measured overshoot
sits 1.5 to 4.4 times under the second-order prediction, so the overshoot cannot serve as a second method
and is printed as information only (review of the first cells, finding C16).

The second method is a second simulation of the same loop gain. benches/cm_replica.sp breaks the loop at
cmc for AC only and loads lunt_cmfb's output with a replica lunt_ota at the same operating point, and
T = -v(cmc_fb)/v(cmc_ota). Run: tests/cm_loop.test, 2026-12-19.

| corner | cm_pm_deg, replica (deg) | cm_ugf_mhz, replica (MHz) | cm_t0_db, replica (dB) |
|---|---|---|---|
| tt | 61.88, 61.90 | 37.486, 37.493 | 52.577, 52.577 |
| ss_hot | 67.16, 67.17 | 22.723, 22.724 | 49.163, 49.163 |
| ss_cold | 66.81, 66.79 | 37.743, 37.741 | 52.083, 52.083 |
| ff_hot | 57.84, 57.86 | 34.820, 34.825 | 53.850, 53.850 |
| ff_cold | 56.25, 56.30 | 55.274, 55.297 | 54.118, 54.118 |
| sf | 61.93, 61.95 | 37.114, 37.117 | 51.963, 51.963 |
| fs | 61.86, 61.88 | 37.946, 37.951 | 52.995, 52.995 |

The two methods agree within 0.06 deg, 0.04 % in unity-gain frequency and 0.00 % in loop gain, against
limits of 3 deg and 5 %. Copies of the double injection's post-processing with the loop gain halved
(71.5 deg, 20.1 MHz) or doubled (45.5 deg, 67.6 MHz), or read in the swapped sense, are refused. Without
the replica load the broken loop read about 10 deg high (71.6 deg at tt), because the load of lunt_ota's
cmc input sets the pole at cmc.

Against the same test's run with the 6 um sensing devices (2026-12-19): cm_ugf_mhz at tt rose from 26.65
to 37.49 MHz, cm_pm_deg at tt fell from 70.5 to 61.9 deg, the lowest cm_pm_deg fell from 66.9 to 56.2 deg
(ff_cold), and the largest vocm_v offset fell from 10.5 mV to 2.1 mV (ss_hot both times).

A re-run of benches/cm_loop.sp at tt on the same extracted netlists (lunt::check::corner_runs, 2026-12-19)
gave the same tt row and also printed vocm_v = 0.598805 V, vcmc_v = 0.5781 V (Part B of the deck:
0.5781 V) and idd_total_ua = 584.93 uA (section 15.1: 585.2 uA).

Hand against run at tt:

| figure | hand (tt) | run (tt) | hand / run | unit |
|---|---|---|---|---|
| output common-mode error, large-signal (Part E) | -1.196 | -1.195 | 1.00 | mV |
| output common-mode error, dI / g | -1.09 | -1.195 | 0.91 | mV |
| UGF_cm, integrator with g / gm7 | 46.8 | 37.49 | 1.25 | MHz |
| PM, integrator with p_cmc and p2 | 49.1 | 61.9 | 0.79 | deg |
| crossover, slope with p_cmc, p2, zero and third pole | 39.3 | 37.49 | 1.05 | MHz |
| PM, slope with p_cmc, p2, zero and third pole | 65.3 | 61.9 | 1.05 | deg |

The run's error is vocm_v of the re-run less 0.6 V. The simple figures miss the run by 25 % (UGF_cm)
and 12.8 deg (PM, on the safe side); with the 6 um sensing devices they missed by 11 % and 5.7 deg. A_cmfb
is now 1.59 times larger, UGF_cm lies closer to p_cmc and p2, and the integrator with two poles no longer
describes the loop near its crossover. With the slope of Part E, the zero and the third pole, the crossover
is 5 % above the run's and the PM 3.4 deg above it, on the unsafe side. The calculation does not separate
the rest. The hand calculation covers tt only.
