library (cases) {
  cell (case_latch) {
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.61, 0.82", \
                  "1.31, 1.12");
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.66, 0.47", \
                  "0.98, 1.35");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.06, -0.30", \
                  "-0.67, -0.39");
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.16, -0.13", \
                  "-0.44, -0.51");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.0186, 1.263");
          values ("0.67, 1.12");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        when : "CLK";
        cell_rise (delay) {
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.15, 0.06", \
                  "0.07, 0.08, 0.09");
        }
        cell_fall (delay) {
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.17, 0.06", \
                  "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.21, 0.06", \
                  "0.07, 0.08, 0.09");
        }
        cell_fall (delay) {
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.23, 0.06", \
                  "0.07, 0.08, 0.09");
        }
      }
    }
  }
}
