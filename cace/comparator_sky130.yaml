# Comparator datasheet, SKY130

name: comparator
description: Clocked comparator with a cascoded preamplifier, a StrongARM latch and a sense-amplifier flip-flop output stage
PDK: sky130A
cace_format: 5.2

authorship: {}

# `make datasheet-sky130` copies the filled comparator of build/xschem/sky130/comparator/ to build/cace/sky130/xschem/
# and writes the templates in templates/comparator_sky130/ from its filled testbenches, so that each run simulates
# the same circuit and stimulus as signoff.
paths:
  root: ..
  schematic: build/cace/sky130/xschem
  netlist: build/cace/sky130/netlist
  templates: cace/templates/comparator_sky130
  scripts: cace/scripts
  runs: build/cace/sky130/runs
  documentation: build/datasheet/sky130/cace

pins:
  INP:
    description: Positive input, common mode 0.9 V
    type: signal
    direction: input
  INN:
    description: Negative input, common mode 0.9 V
    type: signal
    direction: input
  CLK:
    description: Clock, the latch evaluates while it is high
    type: signal
    direction: input
  IBIAS:
    description: Bias current, 10 uA sunk into the block
    type: signal
    direction: input
  OUTP:
    description: Decision, high when INP is above INN
    type: signal
    direction: output
  OUTN:
    description: Complementary decision
    type: signal
    direction: output
  VDD:
    description: Supply
    type: power
    direction: inout
  VSS:
    description: Ground and substrate
    type: ground
    direction: inout

# Corners of the locked limits. Each corner's model file also sets its supply, temperature and passives.
default_conditions:
  corner:
    display: Corner
    description: Process corner with its supply, temperature and passives
    enumerate: [tt, ss, ff, sf, fs]

# Results are written in the units of the limits (mV, ps, uA), so no spec names a unit. CACE would scale a limit
# with a unit to SI and compare it with the unscaled result.
parameters:

  # Offset over mismatch
  offset:
    display: Input offset over 40 mismatch samples
    description: Successive-approximation search of the input in one transient, one decision a clock period
    spec:
      offset_low_mv:
        display: Mean - 3 sigma (mV)
        minimum:
          value: -15
      offset_high_mv:
        display: Mean + 3 sigma (mV)
        maximum:
          value: 15
      offset_clipped:
        display: Searches that ended at the end of their range
        maximum:
          value: 0
    tool:
      ngspice:
        template: tb_offset.sch
        collate: seed
        format: ascii
        suffix: .data
        variables: [offset_mv, offset_clipped]
        script: offset_spread.py
        script_variables: [offset_mean_mv, offset_sigma_mv, offset_low_mv, offset_high_mv]
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      seed:
        display: Mismatch seed
        description: Fixed seeds, the same as signoff's samples
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20,
                    21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
    variables:
      offset_mv:
        display: Input offset
        unit: mV
    plot:
      offset_histogram:
        type: histogram
        xaxis: offset_mv
        title: Input offset over mismatch

  # Delay
  delay:
    display: Clock to output delay at 1 mV
    description: Worst of both signs, both outputs, and the decisions after an alternating and a full-scale input
    spec:
      delay_ps:
        display: Delay (ps)
        maximum:
          value: 500
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [delay_ps, delay_alternating_ps, delay_after_full_scale_ps, trip_uv]
        spiceinit_path: build/cace/sky130/spiceinit

  # Regeneration
  tau:
    display: Regeneration time constant
    description: Slope of the decision time against ln(overdrive), from 10 mV down by factors of sqrt(10)
    spec:
      tau_ps:
        display: tau (ps)
        maximum:
          value: 40
    tool:
      ngspice:
        template: tb_regeneration.sch
        format: ascii
        suffix: .data
        variables: [overdrive_mv, decision_ps, fit_ps, fitted, tau_ps]
        spiceinit_path: build/cace/sky130/spiceinit
    variables:
      overdrive_mv:
        display: Overdrive
        unit: mV
      decision_ps:
        display: Decision time
        unit: ps
      fit_ps:
        display: Fitted line
        unit: ps
    plot:
      decision_time_fit:
        type: semilogx
        xaxis: overdrive_mv
        yaxis: [decision_ps, fit_ps]
        title: Decision time against overdrive, with the fitted line

  # Kickback
  kickback:
    display: Kickback at the inputs
    description: Peak deviation of either input behind 2 kOhm over a cycle of each decision
    spec:
      kickback_mv:
        display: Kickback (mV)
        maximum:
          value: 10
    tool:
      ngspice:
        template: tb_kickback.sch
        format: ascii
        suffix: .data
        variables: [kickback_mv]
        spiceinit_path: build/cace/sky130/spiceinit

  # Supply current
  supply_current:
    display: Supply current at 500 MHz
    description: Average of the VDD and IBIAS currents over 20 periods, input alternating
    spec:
      current_ua:
        display: Current (uA)
        maximum:
          value: 300
    tool:
      ngspice:
        template: tb_supply.sch
        format: ascii
        suffix: .data
        variables: [current_ua]
        spiceinit_path: build/cace/sky130/spiceinit

  # Noise
  # The template is the density testbench, whose control block ends by running the noise bench
  # (python3 -m snalt.benches.noise) as signoff runs it. The bench runs tb_noise.sch's deck on CACE's netlist and
  # prints the fitted sigma, and each result row is one bin of the S-curve followed by the printed figures.
  noise:
    display: Input-referred noise
    description: Fraction of ones against a small input ramp under transient noise, fitted to a Gaussian
    spec:
      noise_mv:
        display: Noise, rms (mV)
        maximum:
          value: 0.8
    tool:
      ngspice:
        template: tb_noise_density.sch
        format: ascii
        suffix: .data
        variables: [input_mv, ones_fraction, fit_fraction, bin_decisions, noise_mv, noise_error_pct, noise_mean_uv,
                    noise_estimate_mv]
        spiceinit_path: build/cace/sky130/spiceinit
    variables:
      input_mv:
        display: Differential input
        unit: mV
      ones_fraction:
        display: Fraction of ones
      fit_fraction:
        display: Fitted Gaussian
    plot:
      noise_s_curve:
        type: xyplot
        xaxis: input_mv
        yaxis: [ones_fraction, fit_fraction]
        title: Fraction of ones against input, with the fitted Gaussian
