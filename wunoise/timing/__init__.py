"""Timing: NLDM and constraint characterisation of the cells in ngspice, its comparison with the kit,
arc playback, whole timed paths and ring oscillators.

Conventions (all read from the shipped Liberty header, none hard-coded):
- Delay: from the input crossing input_threshold_pct_rise/fall of VDD to the output crossing
  output_threshold_pct_rise/fall.
- Slew: Liberty transition values times slew_derate_from_library are the times between
  slew_lower_threshold_pct and slew_upper_threshold_pct. An input of table slew s is an ideal
  linear full-swing ramp of s * derate / (upper - lower) (20-80 % of it then measures s * derate);
  an output transition is the measured lower-upper time divided by derate.
- Load: index_2 values in capacitive_load_unit, one capacitor on the measured output only.
- Constraints: the separation between the constrained and the related pin's threshold
  crossings, bisected to BISECT_TOL_S. A check passes when the output makes its expected move
  no later than (1 + PUSHOUT) times the reference delay (constrained pin far from the edge)
  and ends at the right rail, or, where the output must not move, when it stays within
  STAY_FRAC * VDD of its rail. The reference delay is from the related edge for flip-flops and
  the clock gate, and from the constrained edge for latches (their D->Q delay). Output load
  the cell's smallest table load, index_2[0].
- Input capacitance: charge from the pin's ideal source over one full ramp of slew
  index_1[CAP_SLEW_INDEX], rise and fall, divided by VDD; capacitance is their mean.

min_pulse_width and non_seq_setup/hold arcs of the shipped cells are not characterised.
"""
