timing () {
  related_pin : "GATE";
  timing_type : rising_edge;
  timing_sense : non_unate;
  cell_rise (TIMING_DELAY_7x7ds1) {
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
    values ( \
      "0.11058, 0.20018, 0.26258, 0.36578, 0.53858, 0.82658, 1.30658", \
      "0.13498, 0.22458, 0.28698, 0.39018, 0.56298, 0.85098, 1.33098", \
      "0.1592, 0.2488, 0.3112, 0.4144, 0.5872, 0.8752, 1.3552", \
      "0.20682, 0.29642, 0.35882, 0.46202, 0.63482, 0.92282, 1.40282", \
      "0.30124, 0.39084, 0.45324, 0.55644, 0.72924, 1.01724, 1.49724", \
      "0.4889, 0.5785, 0.6409, 0.7441, 0.9169, 1.2049, 1.6849", \
      "0.86322, 0.95282, 1.01522, 1.11842, 1.29122, 1.57922, 2.05922"\
    );
  }
  cell_fall (TIMING_DELAY_7x7ds1) {
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
    values ( \
      "0.11158, 0.20118, 0.26358, 0.36678, 0.53958, 0.82758, 1.30758", \
      "0.13698, 0.22658, 0.28898, 0.39218, 0.56498, 0.85298, 1.33298", \
      "0.1622, 0.2518, 0.3142, 0.4174, 0.5902, 0.8782, 1.3582", \
      "0.21082, 0.30042, 0.36282, 0.46602, 0.63882, 0.92682, 1.40682", \
      "0.30624, 0.39584, 0.45824, 0.56144, 0.73424, 1.02224, 1.50224", \
      "0.4949, 0.5845, 0.6469, 0.7501, 0.9229, 1.2109, 1.6909", \
      "0.87022, 0.95982, 1.02222, 1.12542, 1.29822, 1.58622, 2.06622"\
    );
  }
  rise_transition (TIMING_DELAY_7x7ds1) {
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
    values ( \
      "0.11258, 0.20218, 0.26458, 0.36778, 0.54058, 0.82858, 1.30858", \
      "0.13898, 0.22858, 0.29098, 0.39418, 0.56698, 0.85498, 1.33498", \
      "0.1652, 0.2548, 0.3172, 0.4204, 0.5932, 0.8812, 1.3612", \
      "0.21482, 0.30442, 0.36682, 0.47002, 0.64282, 0.93082, 1.41082", \
      "0.31124, 0.40084, 0.46324, 0.56644, 0.73924, 1.02724, 1.50724", \
      "0.5009, 0.5905, 0.6529, 0.7561, 0.9289, 1.2169, 1.6969", \
      "0.87722, 0.96682, 1.02922, 1.13242, 1.30522, 1.59322, 2.07322"\
    );
  }
  fall_transition (TIMING_DELAY_7x7ds1) {
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
    values ( \
      "0.11358, 0.20318, 0.26558, 0.36878, 0.54158, 0.82958, 1.30958", \
      "0.14098, 0.23058, 0.29298, 0.39618, 0.56898, 0.85698, 1.33698", \
      "0.1682, 0.2578, 0.3202, 0.4234, 0.5962, 0.8842, 1.3642", \
      "0.21882, 0.30842, 0.37082, 0.47402, 0.64682, 0.93482, 1.41482", \
      "0.31624, 0.40584, 0.46824, 0.57144, 0.74424, 1.03224, 1.51224", \
      "0.5069, 0.5965, 0.6589, 0.7621, 0.9349, 1.2229, 1.7029", \
      "0.88422, 0.97382, 1.03622, 1.13942, 1.31222, 1.60022, 2.08022"\
    );
  }
  /* noise_immunity_above_high of GATE: lowest flipping height over the held states less 1 mV, per width: GATE low Q high GATE low Q low immune */
  /* immune up to the clamp limit at widths 1: written as that limit, 0.95 above VDD (where the driving cell's drain junction carries its on-current, noise/clamp.py; no glitch up to it switches the output) */
  /* wider than 1: not flat there (a state's glitches and its DC sweep disagree on immunity); a wider glitch may flip lower */
  noise_immunity_above_high (wunoise_noise_template) {
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.005");
    values ( \
      "0.731", \
      "0.402", \
      "0.95"\
    );
  }
}
