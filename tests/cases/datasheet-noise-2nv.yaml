# tests/cases/datasheet-noise-2nv.yaml: lunt_vga's datasheet with an input_noise limit of 2 nV/rtHz, which no design meets (tests/size.test)
name: lunt_vga
description: Fully differential programmable-gain IF amplifier of the FMCW radar receiver, gain 0 to 24 dB in 3 dB steps
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ../..
  schematic: build/lunt_vga/xschem
  layout: build/gds
  netlist: build/lunt_vga/cace/netlist
  templates: build/lunt_vga/cace/templates
  documentation: build/lunt_vga/cace/doc
  runs: build/lunt_vga/cace/runs

pins:
  vinp:
    description: Positive differential input, common mode vcm
    direction: input
    type: signal
  vinn:
    description: Negative differential input, common mode vcm
    direction: input
    type: signal
  voutp:
    description: Positive differential output to the ADC, loaded by cload to vss
    direction: output
    type: signal
  voutn:
    description: Negative differential output to the ADC, loaded by cload to vss
    direction: output
    type: signal
  vcm:
    description: Output common-mode reference, 0.6 V, a gate input provided by the ADC
    direction: input
    type: signal
  iref:
    description: Bias current input; the block sinks iref from a source tied to vdd
    direction: input
    type: signal
  g0:
    description: Gain code bit 0, 1.2 V CMOS level
    direction: input
    type: digital
  g1:
    description: Gain code bit 1, 1.2 V CMOS level
    direction: input
    type: digital
  g2:
    description: Gain code bit 2, 1.2 V CMOS level
    direction: input
    type: digital
  g3:
    description: Gain code bit 3, 1.2 V CMOS level
    direction: input
    type: digital
  vdd:
    description: Supply, 1.2 V nominal, 1.08 to 1.32 V over the corners
    direction: inout
    type: power
    Vmin: 1.08
    Vmax: 1.32
  vss:
    description: Ground, 0 V
    direction: inout
    type: ground

default_conditions:
  corner:
    display: Corner
    description: The seven corners of the specification; each sets process, vdd, temp, res, cap and iref
    enumerate: [tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs]
  cload:
    display: Load capacitance
    description: Each output to vss, a 12-bit SAR sampling capacitor
    unit: F
    typical: 2e-12
  vcm:
    display: Common-mode reference
    description: Output common-mode reference and input common mode
    unit: V
    typical: 0.6
  code:
    display: Gain code
    description: The code on g3..g0; code 8 is the maximum gain, 24 dB
    typical: 8

parameters:
  gain_error:
    display: Gain error
    description: Each of the 16 codes at 100 kHz against min(3 x code, 24) dB
    figure: gain.gain_err_db
    spec:
      gain_err_db:
        display: Gain error
        unit: dB
        minimum:
          value: -0.4
          fail: true
        maximum:
          value: 0.4
          fail: true
    tool:
      ngspice:
        template: gain.sch
        format: ascii
        suffix: .data
        variables: [gain_err_db]
    conditions:
      code:
        enumerate: [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
      freq:
        unit: Hz
        typical: 100e3

  gain_step:
    display: Gain step error
    description: Each step from code k-1 to k, k = 1..8, against 3 dB, at 100 kHz
    figure: gain.step_err_db
    spec:
      step_err_db:
        display: Gain step error
        unit: dB
        minimum:
          value: -0.4
          fail: true
        maximum:
          value: 0.4
          fail: true
    tool:
      ngspice:
        template: gain.sch
        format: ascii
        suffix: .data
        variables: [step_err_db]
    conditions:
      code:
        description: The upper code k of the step k-1 to k
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8]
      freq:
        unit: Hz
        typical: 100e3

  bandwidth:
    display: Bandwidth
    description: -3 dB frequency against the 100 kHz gain, max gain
    figure: ac.bw_mhz
    spec:
      bw_mhz:
        display: Bandwidth
        unit: MHz
        minimum:
          value: 3
          fail: true
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [bw_mhz]
    conditions:
      code:
        typical: 8

  thd:
    display: Total harmonic distortion
    description: 0.8 Vppd differential output, 100 kHz, max gain, coherent FFT, harmonics 2 to 9
    figure: thd.thd_dbc
    spec:
      thd_dbc:
        display: THD
        unit: dBc
        maximum:
          value: -60
          fail: true
    tool:
      ngspice:
        template: thd.sch
        format: ascii
        suffix: .data
        variables: [thd_dbc]
    conditions:
      code:
        typical: 8
      freq:
        unit: Hz
        typical: 100e3
      vout_ppd:
        description: Differential output amplitude, peak to peak
        unit: V
        typical: 0.8

  input_noise:
    display: Input-referred noise
    description: Differential, input-referred noise density at 100 kHz, max gain
    figure: noise.vn_in_nv
    spec:
      vn_in_nv:
        display: Input noise
        unit: nV/rtHz
        maximum:
          value: 2
          fail: true
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [vn_in_nv]
    conditions:
      code:
        typical: 8
      freq:
        unit: Hz
        typical: 100e3

  supply_current:
    display: Supply current
    description: Quiescent current from vdd at 1.2 V, iref included, max gain
    figure: dc.idd_ma
    spec:
      idd_ma:
        display: Supply current
        unit: mA
        maximum:
          value: 1.5
          fail: true
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [idd_ma]
    conditions:
      code:
        typical: 8
      vdd:
        description: Replaces the corner's vdd for this row
        unit: V
        typical: 1.2

  output_cm:
    display: Output common mode
    description: Quiescent output common-mode voltage, max gain
    figure: dc.vocm_v
    spec:
      vocm_v:
        display: Output common mode
        unit: V
        minimum:
          value: 0.57
          fail: true
        maximum:
          value: 0.63
          fail: true
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [vocm_v]
    conditions:
      code:
        typical: 8

  loop_phase_margin:
    display: Loop phase margin
    description: Differential feedback loop opened through a probe, each code 0 to 8
    figure: loop.pm_deg
    spec:
      pm_deg:
        display: Loop phase margin
        unit: deg
        minimum:
          value: 45
          fail: true
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        variables: [pm_deg]
    conditions:
      code:
        enumerate: [0, 1, 2, 3, 4, 5, 6, 7, 8]

  cmfb_phase_margin:
    display: CMFB phase margin
    description: Common-mode loop opened through a probe, codes 0 and 8
    figure: cmfb.pm_deg
    spec:
      pm_deg:
        display: CMFB phase margin
        unit: deg
        minimum:
          value: 45
          fail: true
    tool:
      ngspice:
        template: cmfb.sch
        format: ascii
        suffix: .data
        variables: [pm_deg]
    conditions:
      code:
        enumerate: [0, 8]

  switch_settling:
    display: Gain switch settling
    description: Time to settle to 1 % of the step after the code changes 0 to 8 and 8 to 0, 20 mV DC input
    figure: switch.settle_us
    spec:
      settle_us:
        display: Settling time
        unit: us
        maximum:
          value: 1
          fail: true
    tool:
      ngspice:
        template: switch.sch
        format: ascii
        suffix: .data
        variables: [settle_us]
    conditions:
      code_change:
        description: The code before and after the change
        enumerate: [0_to_8, 8_to_0]
      vin_dc:
        description: Differential DC input
        unit: V
        typical: 0.02

  offset:
    display: Output offset
    description: Output offset at max gain, mean -/+ 3 sigma of 40 fixed-seed mismatch samples at tt
    figure: offset.vos_mv
    note: Stretch row; measured and printed, gates nothing
    spec:
      vos_mv:
        display: Output offset
        unit: mV
        minimum:
          value: -40
          fail: false
        maximum:
          value: 40
          fail: false
    tool:
      ngspice:
        template: offset.sch
        format: ascii
        suffix: .data
        collate: sample
        variables: [vos_mv]
    conditions:
      corner:
        enumerate: [tt]
      code:
        typical: 8
      sample:
        description: Mismatch sample, each with its own fixed seed
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  snr:
    display: Signal-to-noise ratio
    description: 0.8 Vppd sine against the output noise from 1 kHz to 2 MHz, max gain
    figure: noise.snr_db
    note: Stretch row; measured and printed, gates nothing
    spec:
      snr_db:
        display: SNR
        unit: dB
        minimum:
          value: 60
          fail: false
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [snr_db]
    conditions:
      code:
        typical: 8
      vout_ppd:
        description: Differential output amplitude, peak to peak
        unit: V
        typical: 0.8
      fmin:
        description: Lower edge of the noise band, the first range bin of a 1024 us chirp
        unit: Hz
        typical: 1e3
      fmax:
        description: Upper edge of the noise band
        unit: Hz
        typical: 2e6

  psrr:
    display: Power-supply rejection
    description: Differential gain over the vdd-to-voutp gain, 100 kHz, max gain
    figure: psrr.psrr_db
    note: Stretch row; measured and printed, gates nothing
    spec:
      psrr_db:
        display: PSRR
        unit: dB
        minimum:
          value: 40
          fail: false
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [psrr_db]
    conditions:
      code:
        typical: 8
      freq:
        unit: Hz
        typical: 100e3

  area:
    display: Area
    description: The area of the layout's boundary
    figure: lunt_vga.area_um2
    note: Stretch row; measured and printed, gates nothing
    spec:
      area:
        display: Area
        unit: um2
        maximum:
          value: 40000
          fail: false
    tool: magic_area
