/* Pins of a few cells for the link-load tests, cut from the typical Liberty */
library (link_loads) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  cell (jimco_xorxnor2_1) {
    area : 14.5152;
    dont_use : true;
    pin (A) {
      direction : input;
      capacitance : 0.0128549;
      rise_capacitance : 0.0128549;
      fall_capacitance : 0.0103617;
      rise_capacitance_range (0.00699244, 0.0370765);
      fall_capacitance_range (0.00753755, 0.0335018);
    }
    pin (B) {
      direction : input;
      capacitance : 0.0123322;
      rise_capacitance : 0.0123322;
      fall_capacitance : 0.0117894;
      rise_capacitance_range (0.00827936, 0.0365771);
      fall_capacitance_range (0.00741998, 0.0349642);
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.0234;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0397584, 1.34428", \
            "0.657955, 2.67222" \
          );
        }
      }
    }
    pin (XN) {
      direction : output;
      function : "!(A^B)";
      max_capacitance : 0.0234;
    }
  }
  cell (jimco_xorxnor2_2) {
    area : 18.144;
    pin (A) {
      direction : input;
      capacitance : 0.0105279;
      rise_capacitance : 0.00921564;
      fall_capacitance : 0.0105279;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00985218;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.3;
    }
    pin (XN) {
      direction : output;
      function : "!(A^B)";
      max_capacitance : 0.3;
    }
  }
  cell (jimco_mux2_1) {
    pin (D0) {
      direction : input;
      capacitance : 0.00260004;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00243398;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00305335;
      rise_capacitance : 0.00305335;
      fall_capacitance : 0.00305282;
    }
    pin (SN) {
      direction : input;
      capacitance : 0.0029222;
    }
    pin (Y) {
      direction : output;
      function : "((S&D1)|(!S&D0))";
      max_capacitance : 0.3;
    }
  }
  cell (jimco_inv_0) {
    pin (A) {
      direction : input;
      capacitance : 0.00139813;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
    }
  }
  cell ("sg13g2_dfrbp_1") {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00292;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00154954;
      rise_capacitance : 0.00141663;
      rise_capacitance_range (0.00141663, 0.00141663);
      fall_capacitance : 0.00168246;
      fall_capacitance_range (0.00168246, 0.00168246);
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00178;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 0.3;
    }
    test_cell () {
      pin (D) {
        direction : "input";
        signal_type : "test_data";
      }
    }
  }
  cell (sg13g2_fill_1) {
    area : 0.9072;
  }
}
