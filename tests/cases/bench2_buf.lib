/* bench2 reader and gate case: one cell in the form LIBERTY_SPEC gives the
   new Liberty (per-pin templates, energies as dissipation - C vphi^2,
   setup/hold on PHI_FL, leakage, limits). Two T (50, 100 ns) and two loads
   per table; values of buf_x1's order (bench2, tt, setup and hold from a
   10-step search), written by hand for the tests. */
library (nrerl_typ_1p15V_25C) {
  comment : "nRERL cells; index_1 = 0.6 T; index_2 = C_in + extra; rise_power = dissipation - C vphi^2";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 1.15;
  nom_temperature : 25;
  operating_conditions (typ) {
    process : 1;
    voltage : 1.15;
    temperature : 25;
  }
  default_operating_conditions : typ;
  lu_table_template (nrerl_buf_x1_Y_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("30, 60");
    index_2 ("0.0045, 0.0055");
  }
  lu_table_template (nrerl_buf_x1_YB_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("30, 60");
    index_2 ("0.0035, 0.0045");
  }
  power_lut_template (nrerl_buf_x1_Y_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("30, 60");
    index_2 ("0.0045, 0.0055");
  }
  power_lut_template (nrerl_buf_x1_YB_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("30, 60");
    index_2 ("0.0035, 0.0045");
  }
  lu_table_template (nrerl_token_check) {
    variable_1 : related_pin_transition;
    index_1 ("30, 60");
  }
  cell (nrerl_buf_x1) {
    area : 47.1744;
    dont_use : true;
    dont_touch : true;
    cell_leakage_power : 392.55;
    pin (A) {
      direction : input;
      capacitance : 0.0045;
      timing () {
        related_pin : "PHI_FL";
        timing_type : setup_rising;
        rise_constraint (nrerl_token_check) {
          values ("13.1415, 13.5285");
        }
      }
      timing () {
        related_pin : "PHI_FL";
        timing_type : hold_rising;
        fall_constraint (nrerl_token_check) {
          values ("10.4251, 14.174");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.0035;
      timing () {
        related_pin : "PHI_FL";
        timing_type : setup_rising;
        rise_constraint (nrerl_token_check) {
          values ("13.1415, 13.5285");
        }
      }
      timing () {
        related_pin : "PHI_FL";
        timing_type : hold_rising;
        fall_constraint (nrerl_token_check) {
          values ("10.4251, 14.174");
        }
      }
    }
    pin (PHI_FI) {
      direction : input;
      clock : true;
      capacitance : 0.00312;
      max_transition : 60;
      min_period : 300;
    }
    pin (PHI_FL) {
      direction : input;
      clock : true;
      capacitance : 0.01366;
      max_transition : 60;
      min_period : 300;
    }
    pin (PHI_BL) {
      direction : input;
      clock : true;
      capacitance : 0.00597;
      max_transition : 60;
      min_period : 300;
    }
    pin (PHI_BI) {
      direction : input;
      clock : true;
      capacitance : 0.00322;
      max_transition : 60;
      min_period : 300;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.0055;
      max_transition : 105.5;
      timing () {
        related_pin : "PHI_FL";
        timing_type : rising_edge;
        cell_rise (nrerl_buf_x1_Y_delay) {
          values ("1.0145, 1.07", \
            "0.964, 1.01");
        }
        rise_transition (nrerl_buf_x1_Y_delay) {
          values ("53.15, 54.6", \
            "103.13, 105.5");
        }
      }
      timing () {
        related_pin : "PHI_BI";
        timing_type : falling_edge;
        cell_fall (nrerl_buf_x1_Y_delay) {
          values ("1.78, 1.9", \
            "1.613, 1.75");
        }
        fall_transition (nrerl_buf_x1_Y_delay) {
          values ("51.03, 52.4", \
            "98.84, 101.2");
        }
      }
      internal_power () {
        related_pin : "PHI_FL";
        rise_power (nrerl_buf_x1_Y_energy) {
          values ("-0.00514925, -0.0062935", \
            "-0.00526425, -0.0064185");
        }
      }
    }
    pin (YB) {
      direction : output;
      function : "AB";
      max_capacitance : 0.0045;
      max_transition : 115.9;
      timing () {
        related_pin : "PHI_FL";
        timing_type : rising_edge;
        cell_rise (nrerl_buf_x1_YB_delay) {
          values ("1.007, 1.06", \
            "0.934, 0.98");
        }
        rise_transition (nrerl_buf_x1_YB_delay) {
          values ("53.33, 54.9", \
            "103.31, 105.9");
        }
      }
      timing () {
        related_pin : "PHI_BI";
        timing_type : falling_edge;
        cell_fall (nrerl_buf_x1_YB_delay) {
          values ("3.412, 3.9", \
            "2.9465, 3.5");
        }
        fall_transition (nrerl_buf_x1_YB_delay) {
          values ("58.28, 60.1", \
            "112.81, 115.9");
        }
      }
      internal_power () {
        related_pin : "PHI_FL";
        rise_power (nrerl_buf_x1_YB_energy) {
          values ("-0.00382675, -0.004971", \
            "-0.00394175, -0.005086");
        }
      }
    }
  }
}
