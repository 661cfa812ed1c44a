/* sc16_dpand2_1 and sc16_inv_2 with 2 x 2 tables. Every delay table is
   linear, so at 0.1 ns and 0.01 pF it gives its first entry plus 0.06 ns,
   and every setup its first entry plus 0.01 ns. */
library (verilog_dpand2) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (del_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.005, 0.02");
  }
  lu_table_template (con_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.2");
  }
  cell (sc16_dpand2_1) {
    area : 67.5648;
    pg_pin (VPWR) { pg_type : primary_power; }
    pg_pin (VGND) { pg_type : primary_ground; }
    pg_pin (VPB) { pg_type : nwell; }
    pg_pin (VNB) { pg_type : pwell; }
    pin (A_T) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("-0.0300, 0.0000"); }
      }
    }
    pin (A_F) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("-0.0150, 0.0150"); }
      }
    }
    pin (B_T) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
    }
    pin (B_F) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0600, 0.0900"); }
      }
    }
    pin (E) {
      direction : input;
      clock : true;
      capacitance : 0.004;
    }
    pin (X_T) {
      direction : output;
      function : "E & (A_T & B_T)";
      timing () {
        related_pin : "E";
        timing_type : rising_edge;
        cell_rise (del_2_2) {
          values("0.2000, 0.2900", \
                 "0.2900, 0.3800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : falling_edge;
        cell_fall (del_2_2) {
          values("0.1100, 0.2000", \
                 "0.2000, 0.2900");
        }
        fall_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1400, 0.2300", \
                 "0.2300, 0.3200");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1500, 0.2400", \
                 "0.2400, 0.3300");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
    }
    pin (X_F) {
      direction : output;
      function : "E & ((A_F & (B_T | B_F)) | (A_T & B_F))";
      timing () {
        related_pin : "E";
        timing_type : rising_edge;
        cell_rise (del_2_2) {
          values("0.2100, 0.3000", \
                 "0.3000, 0.3900");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : falling_edge;
        cell_fall (del_2_2) {
          values("0.1200, 0.2100", \
                 "0.2100, 0.3000");
        }
        fall_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1600, 0.2500", \
                 "0.2500, 0.3400");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2600", \
                 "0.2600, 0.3500");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1800, 0.2700", \
                 "0.2700, 0.3600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2800", \
                 "0.2800, 0.3700");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1500", \
                 "0.1500, 0.2400");
        }
      }
    }
  }
  cell (sc16_inv_2) {
    area : 10.0096;
    pg_pin (VPWR) { pg_type : primary_power; }
    pg_pin (VGND) { pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0043;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.0500, 0.1400", \
                 "0.1400, 0.2300");
        }
        cell_fall (del_2_2) {
          values("0.0300, 0.1200", \
                 "0.1200, 0.2100");
        }
        rise_transition (del_2_2) {
          values("0.0400, 0.1300", \
                 "0.1300, 0.2200");
        }
        fall_transition (del_2_2) {
          values("0.0200, 0.1100", \
                 "0.1100, 0.2000");
        }
      }
    }
  }
}
