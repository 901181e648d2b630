# ============================================================================
# tolerances.toml   tolerances of akitune compare, set before its runs
# ============================================================================
# Each quantity takes one bound: relative (a fraction of the hand value) or
# absolute (in the quantity's unit). A factor of 2 lands far outside each.

[device_gm_nfet]
relative = 0.20

[device_gm_pfet]
relative = 0.20

[cs_gain]
relative = 0.30

[cascode_rout]
relative = 0.50

[pair_input_low]
absolute = 0.060

[pair_input_high]
absolute = 0.060

[pair_output_low]
absolute = 0.060

[pair_output_high]
absolute = 0.060

[cell_gm]
relative = 0.10

[core_current]
relative = 0.20

# The planner's code and cutoff beside the ac bench's search, both at the
# middle ADC load. One code step moves the cutoff by about 4 %, so a code one
# off is allowed and the cutoff must agree within half a step.
[trim_code]
absolute = 1

[trim_cutoff]
relative = 0.02

# The sizing report's noise counts the thermal noise alone; the bench adds
# the flicker noise of every device from 1 kHz, so it reads higher.
[noise]
relative = 0.5

# ngspice's fourier and the project's DFT read the same last period of one
# waveform, the first on ngspice's own 200-point grid.
[thd_fourier]
relative = 0.02

# The hand THD is the degenerated pair's third harmonic in moderate inversion,
# times the biquad's cancellation at a tenth of the cutoff. The square law
# alone gives half the simulated figure, which this bound does not let pass.
[thd_hand]
relative = 0.35
