library (cases) {
  cell (case_c2) {
    statetable ("A B", "IQ") {
      table : "L L : - : H, \
               H H : - : L, \
               L H : - : N, \
               H L : - : N";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_fall (delay) {
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.15, 0.06", \
                  "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.25, 0.06", \
                  "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.35, 0.06", \
                  "0.07, 0.08, 0.09");
        }
        cell_fall (delay) {
          values ("0.01, 0.02, 0.03", \
                  "0.04, 0.45, 0.06", \
                  "0.07, 0.08, 0.09");
        }
      }
    }
  }
}
