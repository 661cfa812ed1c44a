/* sc16_dpdly_1 and a two-input cell Y = A & !B with 2 x 2 tables. Every
   table is linear, so at 0.1 ns and 0.01 pF it gives its first entry plus
   two thirds of a step. */
library (verilog_static) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (del_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.005, 0.02");
  }
  cell (sc16_dpdly_1) {
    area : 140.1344;
    pin (E) {
      direction : input;
      capacitance : 0.011;
    }
    pin (Z) {
      direction : output;
      function : "E";
      timing () {
        related_pin : "E";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.8000, 0.8300", \
                 "0.8300, 0.8600");
        }
        cell_fall (del_2_2) {
          values("0.5000, 0.5600", \
                 "0.5600, 0.6200");
        }
        rise_transition (del_2_2) {
          values("0.1000, 0.1600", \
                 "0.1600, 0.2200");
        }
        fall_transition (del_2_2) {
          values("0.0800, 0.1400", \
                 "0.1400, 0.2000");
        }
      }
    }
  }
  cell (probe_andnot) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A & !B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1000, 0.1300", \
                 "0.1300, 0.1600");
        }
        cell_fall (del_2_2) {
          values("0.0700, 0.1000", \
                 "0.1000, 0.1300");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_2_2) {
          values("0.1500, 0.1800", \
                 "0.1800, 0.2100");
        }
        cell_fall (del_2_2) {
          values("0.0400, 0.0700", \
                 "0.0700, 0.1000");
        }
      }
    }
  }
}
