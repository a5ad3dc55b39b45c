library (cases) {
  cell (case_isinv) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!B";
      three_state : "A&!B";
      timing () {
        related_pin : "A";
        timing_type : three_state_enable;
        cell_rise (delay) {
          values ("0.01, 0.02", "0.03, 0.11");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : three_state_enable;
        cell_fall (delay) {
          values ("0.01, 0.02", "0.03, 0.22");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : three_state_disable;
        cell_rise (delay) {
          values ("0.01, 0.02", "0.03, 0.33");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : three_state_disable;
        cell_fall (delay) {
          values ("0.01, 0.02", "0.03, 0.44");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : three_state_enable;
        cell_rise (delay) {
          values ("0.01, 0.02", "0.03, 0.5");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : three_state_enable;
        cell_fall (delay) {
          values ("0.01, 0.02", "0.03, 0.9");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : three_state_disable;
        cell_fall (delay) {
          values ("0.01, 0.02", "0.03, 0.7");
        }
      }
    }
  }
}
