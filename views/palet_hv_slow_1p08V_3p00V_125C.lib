/*
 palet_hv_slow_1p08V_3p00V_125C: PALET double-height 3.3 V cells for IHP SG13G2, characterised with
 ngspice by palet.hvliberty (models mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C).
 Inputs: ideal ramps to their own domain's level, 20-80 % transition = index_1;
 outputs: ideal load = index_2.  Delays 50 % -> 50 % of each pin's own swing,
 transitions 20 % -> 80 %.  Side inputs held at their non-controlling value.
 Internal energy and leakage per supply (related_pg_pin); rising outputs exclude
 the load's C*V^2 from the output rail.  Leakage: DC operating points.
 Numbers: 4 significant digits.  Regenerated files are compared with
 palet.liberty.compare_liberty: 1% relative or 1e-05 absolute.
 Netlists used:
   palet_dhfill_1: extracted (palet.extract, Magic RC)
   palet_dhfill_4: extracted (palet.extract, Magic RC)
   palet_dhtap: extracted (palet.extract, Magic RC)
   palet_isohi_1: extracted (palet.extract, Magic RC)
   palet_isolo_1: extracted (palet.extract, Magic RC)
   palet_lsdn_1: extracted (palet.extract, Magic RC)
   palet_lsup_1: extracted (palet.extract, Magic RC)
   palet_lsup_4: extracted (palet.extract, Magic RC)
   palet_lsupen_1: extracted (palet.extract, Magic RC)
   palet_vddhtie: extracted (palet.extract, Magic RC)
*/
library (palet_hv_slow_1p08V_3p00V_125C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  default_max_transition : 0.5;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  operating_conditions (palet_hv_slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : palet_hv_slow_1p08V_3p00V_125C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  power_lut_template (energy_slew_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.5");
  }
  cell (palet_dhfill_1) {
    /* netlist: extracted */
    area : 3.629;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
  }
  cell (palet_dhfill_4) {
    /* netlist: extracted */
    area : 14.52;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
  }
  cell (palet_dhtap) {
    /* netlist: extracted */
    area : 7.258;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
  }
  cell (palet_isohi_1) {
    /* netlist: extracted */
    area : 83.46;
    is_isolation_cell : true;
    cell_leakage_power : 165.7;
    leakage_power () {
      when : "!A&!EN";
      value : 190.1;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 182.2;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 104.1;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 186.3;
      related_pg_pin : "VDDH";
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VDDH) {
      voltage_name : "VDDH";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_data_pin : true;
      capacitance : 0.007268;
      rise_capacitance : 0.007262;
      fall_capacitance : 0.007275;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_enable_pin : true;
      capacitance : 0.004496;
      rise_capacitance : 0.004494;
      fall_capacitance : 0.004499;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      function : "A|!EN";
      power_down_function : "!VDDH + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        /* EN=1 */
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1412, 0.2251, 0.5636", \
            "0.1634, 0.2469, 0.5857", \
            "0.235, 0.3205, 0.6596" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.05241, 0.1554, 0.635", \
            "0.05251, 0.1554, 0.635", \
            "0.06312, 0.1605, 0.6355" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2063, 0.2879, 0.5505", \
            "0.2217, 0.3029, 0.5655", \
            "0.3305, 0.4141, 0.6798" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.05619, 0.1312, 0.4476", \
            "0.05619, 0.1313, 0.4476", \
            "0.06312, 0.1394, 0.45" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        /* A=0 */
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.3453, 0.4293, 0.7692", \
            "0.3688, 0.4527, 0.7926", \
            "0.4941, 0.5779, 0.9177" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.05737, 0.1582, 0.6358", \
            "0.05742, 0.1582, 0.6358", \
            "0.05782, 0.1584, 0.6359" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.3427, 0.4241, 0.6868", \
            "0.3644, 0.4458, 0.7085", \
            "0.4471, 0.5286, 0.7915" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.05667, 0.1316, 0.4477", \
            "0.05663, 0.1316, 0.4477", \
            "0.05719, 0.1322, 0.4478" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDH";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02699, 0.02935, 0.03092", \
            "0.02572, 0.0278, 0.02956", \
            "0.03761, 0.03748, 0.03876" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.09523, 0.09582, 0.09694", \
            "0.09327, 0.09366, 0.09482", \
            "0.107, 0.1058, 0.1063" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : "VDDH";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1268, 0.1275, 0.1291", \
            "0.1257, 0.1263, 0.1279", \
            "0.1337, 0.1342, 0.1357" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1056, 0.106, 0.1071", \
            "0.1047, 0.1051, 0.1062", \
            "0.1122, 0.1123, 0.1134" \
          );
        }
      }
    }
  }
  cell (palet_isolo_1) {
    /* netlist: extracted */
    area : 68.95;
    is_isolation_cell : true;
    cell_leakage_power : 109.9;
    leakage_power () {
      when : "!A&!EN";
      value : 90.02;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 109.3;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 104.4;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 136;
      related_pg_pin : "VDDH";
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VDDH) {
      voltage_name : "VDDH";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_data_pin : true;
      capacitance : 0.005837;
      rise_capacitance : 0.005834;
      fall_capacitance : 0.00584;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_enable_pin : true;
      capacitance : 0.005701;
      rise_capacitance : 0.005708;
      fall_capacitance : 0.005693;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      function : "A&EN";
      power_down_function : "!VDDH + VSS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        /* EN=1 */
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1478, 0.2363, 0.5764", \
            "0.1665, 0.2544, 0.5948", \
            "0.2211, 0.311, 0.6535" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0573, 0.1596, 0.6364", \
            "0.05737, 0.1597, 0.6364", \
            "0.06622, 0.1665, 0.6382" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1973, 0.2727, 0.5261", \
            "0.2171, 0.292, 0.5454", \
            "0.345, 0.4226, 0.6767" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.05188, 0.1218, 0.4409", \
            "0.05192, 0.1219, 0.4409", \
            "0.0601, 0.1287, 0.4418" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        /* A=1 */
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1594, 0.2479, 0.5879", \
            "0.1729, 0.261, 0.6012", \
            "0.2053, 0.2967, 0.6384" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.05724, 0.1596, 0.6364", \
            "0.05737, 0.1597, 0.6364", \
            "0.06682, 0.1664, 0.6374" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2313, 0.3088, 0.5634", \
            "0.2528, 0.3302, 0.5848", \
            "0.3928, 0.4714, 0.7257" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.05787, 0.1261, 0.4421", \
            "0.05786, 0.1262, 0.4421", \
            "0.06406, 0.1304, 0.4426" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDH";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03281, 0.03466, 0.03628", \
            "0.0321, 0.03365, 0.03539", \
            "0.04425, 0.04368, 0.04462" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.07978, 0.08073, 0.08206", \
            "0.07726, 0.07799, 0.07935", \
            "0.08838, 0.08738, 0.08806" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : "VDDH";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03354, 0.03538, 0.03693", \
            "0.03189, 0.0335, 0.03517", \
            "0.042, 0.04167, 0.04277" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.09671, 0.09656, 0.09745", \
            "0.09498, 0.09474, 0.09564", \
            "0.1062, 0.1047, 0.1048" \
          );
        }
      }
    }
  }
  cell (palet_lsdn_1) {
    /* netlist: extracted */
    area : 54.43;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 192.4;
    leakage_power () {
      when : "!A";
      value : 316.7;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 68.21;
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      input_signal_level : "VDDH"; /* no VDDH pin: the input swings to VDDH */
      level_shifter_data_pin : true;
      input_voltage_range (3, 3.6);
      capacitance : 0.006164;
      rise_capacitance : 0.006153;
      fall_capacitance : 0.006175;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      power_down_function : "!VDD + VSS";
      output_voltage_range (1.08, 1.32);
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.07586, 0.1384, 0.3979", \
            "0.09481, 0.1585, 0.4191", \
            "0.04551, 0.1178, 0.3914" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03093, 0.1125, 0.4833", \
            "0.03456, 0.1128, 0.4833", \
            "0.04398, 0.1236, 0.4943" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.4198, 0.5153, 0.802", \
            "0.4228, 0.5179, 0.8039", \
            "0.6828, 0.7778, 1.064" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.07204, 0.1472, 0.493", \
            "0.07204, 0.1472, 0.493", \
            "0.07203, 0.1473, 0.493" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "-0.005461, -0.005275, -0.005343", \
            "-0.005782, -0.00558, -0.005546", \
            "-0.006226, -0.006083, -0.005952" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01628, 0.01643, 0.01666", \
            "0.01535, 0.01547, 0.01567", \
            "0.0148, 0.01492, 0.0151" \
          );
        }
      }
    }
  }
  cell (palet_lsup_1) {
    /* netlist: extracted */
    area : 94.35;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 354.4;
    leakage_power () {
      when : "!A";
      value : 62.17;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A";
      value : 199.1;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A";
      value : 310.8;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 136.8;
      related_pg_pin : "VDDH";
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VDDH) {
      voltage_name : "VDDH";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
      capacitance : 0.01221;
      rise_capacitance : 0.01221;
      fall_capacitance : 0.01221;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      function : "A";
      power_down_function : "!VDDH + VSS";
      output_voltage_range (3, 3.6);
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.7561, 0.8811, 1.217", \
            "0.797, 0.922, 1.258", \
            "1.022, 1.147, 1.482" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1666, 0.253, 0.65", \
            "0.1662, 0.2526, 0.6499", \
            "0.1636, 0.2504, 0.6495" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "1.09, 1.189, 1.477", \
            "1.103, 1.203, 1.491", \
            "1.24, 1.339, 1.627" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.09672, 0.1772, 0.4784", \
            "0.0967, 0.1772, 0.4784", \
            "0.09675, 0.1772, 0.4784" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "-0.0009129, -0.0009125, -0.0009124", \
            "-0.001032, -0.001032, -0.001032", \
            "-0.001063, -0.001063, -0.001063" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01424, 0.01424, 0.01424", \
            "0.01415, 0.01415, 0.01415", \
            "0.01421, 0.01421, 0.01421" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDH";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2482, 0.2379, 0.2251", \
            "0.2468, 0.2365, 0.2238", \
            "0.2458, 0.2358, 0.2233" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2259, 0.2217, 0.2193", \
            "0.22, 0.2157, 0.2133", \
            "0.2131, 0.2088, 0.2065" \
          );
        }
      }
    }
  }
  cell (palet_lsup_4) {
    /* netlist: extracted */
    area : 119.8;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 560.1;
    leakage_power () {
      when : "!A";
      value : 62.17;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A";
      value : 466.2;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A";
      value : 310.8;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 281;
      related_pg_pin : "VDDH";
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VDDH) {
      voltage_name : "VDDH";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
      capacitance : 0.01221;
      rise_capacitance : 0.01221;
      fall_capacitance : 0.01221;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      function : "A";
      power_down_function : "!VDDH + VSS";
      output_voltage_range (3, 3.6);
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "1.109, 1.143, 1.248", \
            "1.149, 1.183, 1.288", \
            "1.39, 1.424, 1.529" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0632, 0.09167, 0.2023", \
            "0.0632, 0.09167, 0.2023", \
            "0.06325, 0.09164, 0.2023" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "1.219, 1.251, 1.347", \
            "1.224, 1.256, 1.352", \
            "1.354, 1.387, 1.482" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.06646, 0.09165, 0.1732", \
            "0.06631, 0.09151, 0.1731", \
            "0.06613, 0.09135, 0.1729" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "-0.001052, -0.001052, -0.001052", \
            "-0.001177, -0.001177, -0.001177", \
            "-0.001206, -0.001206, -0.001206" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0144, 0.0144, 0.0144", \
            "0.01431, 0.01431, 0.01431", \
            "0.01437, 0.01437, 0.01437" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDH";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.3773, 0.368, 0.3597", \
            "0.376, 0.3666, 0.3583", \
            "0.3807, 0.3714, 0.3631" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.4247, 0.4145, 0.3996", \
            "0.414, 0.4039, 0.389", \
            "0.4027, 0.3927, 0.378" \
          );
        }
      }
    }
  }
  cell (palet_lsupen_1) {
    /* netlist: extracted */
    area : 97.98;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 649.2;
    leakage_power () {
      when : "!A&!EN";
      value : 347.1;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A&!EN";
      value : 199.1;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 420.9;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A&EN";
      value : 199.1;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 410.7;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A&!EN";
      value : 199.1;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 683.8;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A&EN";
      value : 136.7;
      related_pg_pin : "VDDH";
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VDDH) {
      voltage_name : "VDDH";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
      capacitance : 0.003502;
      rise_capacitance : 0.003502;
      fall_capacitance : 0.003502;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      level_shifter_enable_pin : true;
      input_voltage_range (1.08, 1.32);
      capacitance : 0.003494;
      rise_capacitance : 0.003512;
      fall_capacitance : 0.003477;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      function : "A&EN";
      power_down_function : "!VDDH + VSS";
      output_voltage_range (3, 3.6);
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        /* EN=1 */
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "1.083, 1.21, 1.548", \
            "1.113, 1.24, 1.579", \
            "1.256, 1.383, 1.722" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1699, 0.2584, 0.6532", \
            "0.1698, 0.2583, 0.6531", \
            "0.1679, 0.2568, 0.6528" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "1.129, 1.229, 1.518", \
            "1.165, 1.264, 1.553", \
            "1.336, 1.436, 1.725" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.09795, 0.1787, 0.4799", \
            "0.09794, 0.1787, 0.4799", \
            "0.09794, 0.1787, 0.4799" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        /* A=1 */
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "1.09, 1.217, 1.555", \
            "1.123, 1.25, 1.588", \
            "1.26, 1.387, 1.726" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1698, 0.2584, 0.6532", \
            "0.1698, 0.2584, 0.6531", \
            "0.1683, 0.2571, 0.6528" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "1.141, 1.241, 1.53", \
            "1.178, 1.277, 1.566", \
            "1.353, 1.452, 1.741" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.09795, 0.1787, 0.4799", \
            "0.09797, 0.1787, 0.4799", \
            "0.09797, 0.1787, 0.4799" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01268, 0.01268, 0.01268", \
            "0.01256, 0.01256, 0.01256", \
            "0.01249, 0.01249, 0.01249" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01733, 0.01733, 0.01733", \
            "0.01717, 0.01717, 0.01717", \
            "0.01707, 0.01707, 0.01707" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDH";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2566, 0.2464, 0.2329", \
            "0.2562, 0.246, 0.2325", \
            "0.2508, 0.2407, 0.227" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.224, 0.2197, 0.2172", \
            "0.224, 0.2197, 0.2172", \
            "0.2236, 0.2193, 0.2174" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : "VDD";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01271, 0.01271, 0.01271", \
            "0.01262, 0.01262, 0.01262", \
            "0.01249, 0.01249, 0.01249" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01832, 0.01832, 0.01832", \
            "0.01823, 0.01823, 0.01823", \
            "0.01817, 0.01817, 0.01817" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : "VDDH";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2566, 0.2464, 0.2328", \
            "0.2564, 0.2462, 0.2326", \
            "0.252, 0.2419, 0.2281" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2243, 0.2201, 0.2176", \
            "0.2243, 0.22, 0.2176", \
            "0.224, 0.2197, 0.2178" \
          );
        }
      }
    }
  }
  cell (palet_vddhtie) {
    /* netlist: extracted */
    area : 43.55;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
      std_cell_main_rail : true; /* the middle rail of the double-height row */
    }
    pg_pin (VDDH) {
      voltage_name : "VDDH";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
  }
}
