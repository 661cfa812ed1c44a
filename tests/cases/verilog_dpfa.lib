/* sc16_dpfa_1 and sc16_tap_1 with 2 x 2 tables. Every table is linear, so at
   0.1 ns and 0.01 pF it gives its first entry plus two thirds of a step. */
library (verilog_dpfa) {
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
  cell (sc16_tap_1) {
    area : 2.5024;
    pg_pin (VPWR) { pg_type : primary_power; }
    pg_pin (VGND) { pg_type : primary_ground; }
  }
  cell (sc16_dpfa_1) {
    area : 140.1344;
    pg_pin (VPWR) { pg_type : primary_power; }
    pg_pin (VGND) { pg_type : primary_ground; }
    pg_pin (VPB) { pg_type : nwell; }
    pg_pin (VNB) { pg_type : pwell; }
    pin (A_T) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "EC";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
      timing () {
        related_pin : "ES";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
    }
    pin (A_F) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "EC";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
      timing () {
        related_pin : "ES";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
    }
    pin (B_T) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "EC";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
      timing () {
        related_pin : "ES";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
    }
    pin (B_F) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "EC";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
      timing () {
        related_pin : "ES";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
    }
    pin (CI_T) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "EC";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
      timing () {
        related_pin : "ES";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
    }
    pin (CI_F) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "EC";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
      timing () {
        related_pin : "ES";
        timing_type : setup_rising;
        rise_constraint (con_2) { values ("0.0300, 0.0600"); }
      }
    }
    pin (EC) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (ES) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (CO_T) {
      direction : output;
      function : "EC & ((B_T&CI_T&(A_T|A_F))|(A_T&((B_T&CI_F)|(B_F&CI_T))))";
      timing () {
        related_pin : "EC";
        timing_type : rising_edge;
        cell_rise (del_2_2) {
          values("0.2000, 0.2900", \
                 "0.2900, 0.3800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "EC";
        timing_type : falling_edge;
        cell_fall (del_2_2) {
          values("0.1100, 0.1550", \
                 "0.1550, 0.2000");
        }
        fall_transition (del_2_2) {
          values("0.0300, 0.0600", \
                 "0.0600, 0.0900");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "CI_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.2000, 0.2450", \
                 "0.2450, 0.2900");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "CI_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.2000, 0.2450", \
                 "0.2450, 0.2900");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
    }
    pin (CO_F) {
      direction : output;
      function : "EC & ((B_F&CI_F&(A_T|A_F))|(A_F&((B_T&CI_F)|(B_F&CI_T))))";
      timing () {
        related_pin : "EC";
        timing_type : rising_edge;
        cell_rise (del_2_2) {
          values("0.2000, 0.2900", \
                 "0.2900, 0.3800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "EC";
        timing_type : falling_edge;
        cell_fall (del_2_2) {
          values("0.1100, 0.1550", \
                 "0.1550, 0.2000");
        }
        fall_transition (del_2_2) {
          values("0.0300, 0.0600", \
                 "0.0600, 0.0900");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "CI_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "CI_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1700, 0.2150", \
                 "0.2150, 0.2600");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
    }
    pin (S_T) {
      direction : output;
      function : "ES & ((A_T&((B_T&CI_T)|(B_F&CI_F)))|(A_F&((B_T&CI_F)|(B_F&CI_T))))";
      timing () {
        related_pin : "ES";
        timing_type : rising_edge;
        cell_rise (del_2_2) {
          values("0.2400, 0.3300", \
                 "0.3300, 0.4200");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "ES";
        timing_type : falling_edge;
        cell_fall (del_2_2) {
          values("0.2000, 0.2450", \
                 "0.2450, 0.2900");
        }
        fall_transition (del_2_2) {
          values("0.0300, 0.0600", \
                 "0.0600, 0.0900");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "CI_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "CI_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
    }
    pin (S_F) {
      direction : output;
      function : "ES & ((A_F&((B_T&CI_T)|(B_F&CI_F)))|(A_T&((B_T&CI_F)|(B_F&CI_T))))";
      timing () {
        related_pin : "ES";
        timing_type : rising_edge;
        cell_rise (del_2_2) {
          values("0.2400, 0.3300", \
                 "0.3300, 0.4200");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "ES";
        timing_type : falling_edge;
        cell_fall (del_2_2) {
          values("0.2000, 0.2450", \
                 "0.2450, 0.2900");
        }
        fall_transition (del_2_2) {
          values("0.0300, 0.0600", \
                 "0.0600, 0.0900");
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "CI_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
      timing () {
        related_pin : "CI_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1900, 0.2350", \
                 "0.2350, 0.2800");
        }
        rise_transition (del_2_2) {
          values("0.0600, 0.1200", \
                 "0.1200, 0.1800");
        }
      }
    }
  }
}
