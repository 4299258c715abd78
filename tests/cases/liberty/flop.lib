library (test_cells) {
  /* a flop whose clock pin has conditional groups and a default one */
  time_unit : "1ns";
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2, 0.4");
  }
  cell (test_dff) {
    area : 10;
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ( "0.05" );
        }
        fall_power (scalar) {
          values ( "0.04" );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        when : "(D * Q)";
        rise_power (passive_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "0.010, 0.012, 0.016" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "0.020, 0.022, 0.026" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (passive_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "0.030, 0.032, 0.036" \
          );
        }
        fall_power (scalar) {
          values ( "0" );
        }
      }
      internal_power () {
        rise_power (passive_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "0.010, 0.012, 0.016" \
          );
        }
        fall_power (passive_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "0.020, 0.022, 0.026" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) {
          values ( "0.003" );
        }
        fall_power (scalar) {
          values ( "0.001" );
        }
      }
    }
  }
  cell (test_mux) {
    pin (X) {
      direction : "output";
      internal_power () {
        related_pin : "A";
        when : "!S";
        rise_power (scalar) {
          values ( "0.2" );
        }
        fall_power (scalar) {
          values ( "0.1" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ( "0.2" );
        }
        fall_power (scalar) {
          values ( "0.1" );
        }
      }
    }
    pin (S) {
      direction : "input";
      internal_power () {
        when : "A";
        rise_power (scalar) {
          values ( "0.006" );
        }
        fall_power (scalar) {
          values ( "0.002" );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( "0.004" );
        }
        fall_power (scalar) {
          values ( "0.004" );
        }
      }
    }
  }
}
