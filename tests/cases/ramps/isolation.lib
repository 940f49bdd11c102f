library (ramps_isolation) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (us_lsupen_x1) {
    is_level_shifter : true;
    level_shifter_type : LH;
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
      capacitance : 0.003;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      function : "A & EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.3, 0.5", "0.4, 0.6");
        }
        cell_fall (delay_2x2) {
          values ("0.7, 0.9", "0.8, 1.0");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.2, 0.4", "0.3, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
      }
    }
  }
  cell (us_isolo_x1) {
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
      capacitance : 0.003;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A & EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
      }
    }
  }
}
