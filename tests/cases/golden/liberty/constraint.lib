timing () {
  related_pin : "GATE";
  timing_type : setup_falling;
  rise_constraint (CONSTRAINT_4x4) {
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
    values ( \
      "0.05286, 0.00308, -0.07158, -0.19602", \
      "0.15341, 0.10364, 0.02897, -0.09547", \
      "0.30374, 0.25396, 0.1793, 0.05486", \
      "0.55362, 0.50384, 0.42918, 0.30474"\
    );
  }
  fall_constraint (CONSTRAINT_4x4) {
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
    values ( \
      "0.05386, 0.00408, -0.07058, -0.19502", \
      "0.15541, 0.10564, 0.03097, -0.09347", \
      "0.30674, 0.25696, 0.1823, 0.05786", \
      "0.55762, 0.50784, 0.43318, 0.30874"\
    );
  }
}
