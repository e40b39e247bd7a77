/* noise_immunity_low of D: lowest flipping height over the held states less 1 mV, per width: D low GATE low D low GATE high immune immune */
/* immune within rail at widths 0.129 0.464: written as the rail value 1.2 (a full-rail glitch does not switch the output) */
/* wider than 0.464: the last value holds (within 1 mV): at it every held state is within 1 mV of its static threshold (a DC sweep from the held branch), or immune in both */
noise_immunity_low (wunoise_noise_template) {
  index_1 ("0.01, 0.0359, 0.129, 0.464");
  index_2 ("0.005");
  values ( \
    "0.812", \
    "0.655", \
    "1.2", \
    "1.2"\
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
