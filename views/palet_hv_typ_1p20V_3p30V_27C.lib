/*
 palet_hv_typ_1p20V_3p30V_27C: PALET double-height 3.3 V cells for IHP SG13G2, characterised with
 ngspice by palet.hvliberty (models mos_tt, VDD 1.20 V, VDDH 3.30 V, 27 C).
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
library (palet_hv_typ_1p20V_3p30V_27C) {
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
  nom_voltage : 1.2;
  nom_temperature : 27;
  default_max_transition : 0.5;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (palet_hv_typ_1p20V_3p30V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : palet_hv_typ_1p20V_3p30V_27C;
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
    cell_leakage_power : 2.122;
    leakage_power () {
      when : "!A&!EN";
      value : 1.025;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 2.753;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 1.914;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 2.796;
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
      capacitance : 0.00756;
      rise_capacitance : 0.007557;
      fall_capacitance : 0.007563;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_enable_pin : true;
      capacitance : 0.004653;
      rise_capacitance : 0.004651;
      fall_capacitance : 0.004656;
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
            "0.0985, 0.1526, 0.3707", \
            "0.1181, 0.1714, 0.3896", \
            "0.1563, 0.2127, 0.4309" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03422, 0.0993, 0.4051", \
            "0.03453, 0.09941, 0.405", \
            "0.045, 0.1056, 0.4064" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1339, 0.1891, 0.371", \
            "0.1542, 0.2089, 0.3909", \
            "0.2611, 0.3173, 0.5028" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0371, 0.08767, 0.3056", \
            "0.03714, 0.0878, 0.3056", \
            "0.04462, 0.09479, 0.3101" \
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
            "0.2311, 0.2849, 0.5036", \
            "0.2565, 0.3104, 0.529", \
            "0.3752, 0.429, 0.6474" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03756, 0.1012, 0.4056", \
            "0.03757, 0.1013, 0.4057", \
            "0.0381, 0.1015, 0.4057" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2314, 0.2864, 0.4683", \
            "0.2507, 0.3057, 0.4877", \
            "0.3042, 0.3592, 0.5413" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03752, 0.08799, 0.3057", \
            "0.03751, 0.088, 0.3057", \
            "0.03851, 0.0888, 0.3059" \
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
            "0.03162, 0.03432, 0.03666", \
            "0.03221, 0.034, 0.03652", \
            "0.06618, 0.06435, 0.06467" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1182, 0.1185, 0.1196", \
            "0.1179, 0.1178, 0.1189", \
            "0.1542, 0.1512, 0.1502" \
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
            "0.1571, 0.1575, 0.1594", \
            "0.1567, 0.157, 0.159", \
            "0.1806, 0.1805, 0.1822" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1324, 0.1324, 0.1334", \
            "0.1328, 0.1327, 0.1338", \
            "0.1552, 0.1546, 0.1554" \
          );
        }
      }
    }
  }
  cell (palet_isolo_1) {
    /* netlist: extracted */
    area : 68.95;
    is_isolation_cell : true;
    cell_leakage_power : 1.655;
    leakage_power () {
      when : "!A&!EN";
      value : 1.312;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 1.683;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 1.574;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 2.053;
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
      capacitance : 0.006058;
      rise_capacitance : 0.006053;
      fall_capacitance : 0.006063;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_enable_pin : true;
      capacitance : 0.005933;
      rise_capacitance : 0.005943;
      fall_capacitance : 0.005922;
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
            "0.09887, 0.156, 0.3751", \
            "0.1157, 0.1719, 0.391", \
            "0.137, 0.1956, 0.4165" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03716, 0.1022, 0.4063", \
            "0.03755, 0.1025, 0.4063", \
            "0.0463, 0.1092, 0.4095" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1289, 0.1802, 0.3567", \
            "0.1528, 0.2036, 0.3802", \
            "0.278, 0.3319, 0.5098" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0343, 0.08162, 0.3017", \
            "0.03449, 0.08174, 0.3017", \
            "0.04366, 0.08982, 0.3037" \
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
            "0.1075, 0.1646, 0.3836", \
            "0.1167, 0.1731, 0.3922", \
            "0.1205, 0.1807, 0.4011" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03723, 0.1022, 0.4063", \
            "0.0376, 0.1024, 0.4063", \
            "0.04727, 0.1103, 0.4082" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1507, 0.2038, 0.3809", \
            "0.1757, 0.2286, 0.4057", \
            "0.3149, 0.3708, 0.5483" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03914, 0.08504, 0.3024", \
            "0.03916, 0.0851, 0.3024", \
            "0.04732, 0.09245, 0.3037" \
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
            "0.03985, 0.04193, 0.04418", \
            "0.04132, 0.04236, 0.0446", \
            "0.07301, 0.07069, 0.07047" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.09871, 0.09953, 0.1009", \
            "0.09719, 0.09752, 0.09903", \
            "0.1283, 0.1254, 0.1248" \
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
            "0.04042, 0.04253, 0.04467", \
            "0.04017, 0.04141, 0.04363", \
            "0.07042, 0.06817, 0.06812" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.121, 0.1203, 0.1209", \
            "0.1204, 0.1194, 0.1201", \
            "0.1525, 0.1488, 0.1472" \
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
    cell_leakage_power : 39.39;
    leakage_power () {
      when : "!A";
      value : 54.78;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 24.01;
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
      capacitance : 0.006407;
      rise_capacitance : 0.006393;
      fall_capacitance : 0.006421;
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
            "0.05101, 0.09112, 0.2575", \
            "0.05527, 0.1001, 0.2674", \
            "-0.03742, 0.0097, 0.1831" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0202, 0.07267, 0.3131", \
            "0.02401, 0.07601, 0.3131", \
            "0.03108, 0.08038, 0.3216" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2559, 0.3141, 0.4855", \
            "0.2815, 0.3395, 0.5105", \
            "0.5585, 0.6165, 0.7874" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04445, 0.0898, 0.2955", \
            "0.04445, 0.08979, 0.2955", \
            "0.04435, 0.08987, 0.2955" \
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
            "-0.007099, -0.006834, -0.006882", \
            "-0.007593, -0.007335, -0.007237", \
            "-0.008205, -0.008072, -0.007886" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02022, 0.02039, 0.02068", \
            "0.01911, 0.01926, 0.01949", \
            "0.01858, 0.01872, 0.01893" \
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
    cell_leakage_power : 36.14;
    leakage_power () {
      when : "!A";
      value : 23.87;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A";
      value : 3.202;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A";
      value : 42.81;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 2.391;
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
      capacitance : 0.01275;
      rise_capacitance : 0.01274;
      fall_capacitance : 0.01275;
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
            "0.2784, 0.3486, 0.5643", \
            "0.3207, 0.3908, 0.6064", \
            "0.5647, 0.634, 0.8489" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.07767, 0.134, 0.4098", \
            "0.07739, 0.1337, 0.4098", \
            "0.07576, 0.1323, 0.4097" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5198, 0.5854, 0.7808", \
            "0.5431, 0.6085, 0.8038", \
            "0.6706, 0.7359, 0.931" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.06253, 0.1157, 0.3223", \
            "0.06258, 0.1158, 0.3223", \
            "0.06257, 0.1157, 0.3223" \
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
            "-0.001255, -0.001254, -0.001254", \
            "-0.001417, -0.001417, -0.001417", \
            "-0.001184, -0.001184, -0.001184" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01818, 0.01819, 0.01819", \
            "0.01813, 0.01813, 0.01813", \
            "0.01859, 0.01859, 0.01859" \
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
            "0.2339, 0.2256, 0.2191", \
            "0.2335, 0.2253, 0.2188", \
            "0.2557, 0.2478, 0.2409" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2372, 0.2317, 0.2285", \
            "0.2291, 0.2235, 0.2202", \
            "0.2288, 0.2232, 0.2198" \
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
    cell_leakage_power : 39.23;
    leakage_power () {
      when : "!A";
      value : 23.86;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A";
      value : 7.218;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A";
      value : 42.81;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 4.57;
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
      capacitance : 0.01275;
      rise_capacitance : 0.01274;
      fall_capacitance : 0.01276;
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
            "0.5633, 0.5848, 0.6522", \
            "0.6063, 0.6278, 0.6952", \
            "0.8594, 0.8809, 0.9483" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04287, 0.06047, 0.1311", \
            "0.0429, 0.0606, 0.131", \
            "0.04297, 0.06055, 0.1311" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5512, 0.5726, 0.6369", \
            "0.5755, 0.5969, 0.6613", \
            "0.7013, 0.7227, 0.7871" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04337, 0.06008, 0.1155", \
            "0.04322, 0.06006, 0.1154", \
            "0.04323, 0.05991, 0.1154" \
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
            "-0.001426, -0.001426, -0.001426", \
            "-0.001594, -0.001594, -0.001594", \
            "-0.001359, -0.001359, -0.001359" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01838, 0.01838, 0.01838", \
            "0.01832, 0.01832, 0.01832", \
            "0.01878, 0.01878, 0.01878" \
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
            "0.439, 0.4244, 0.4103", \
            "0.4395, 0.4249, 0.4108", \
            "0.47, 0.4554, 0.4413" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.4665, 0.4531, 0.4333", \
            "0.4551, 0.4417, 0.4221", \
            "0.4516, 0.4383, 0.4189" \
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
    cell_leakage_power : 94.4;
    leakage_power () {
      when : "!A&!EN";
      value : 86.16;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A&!EN";
      value : 3.197;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 86.07;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A&EN";
      value : 3.199;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 83.95;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A&!EN";
      value : 3.195;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 109.5;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A&EN";
      value : 2.334;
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
      capacitance : 0.003645;
      rise_capacitance : 0.003645;
      fall_capacitance : 0.003646;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      level_shifter_enable_pin : true;
      input_voltage_range (1.08, 1.32);
      capacitance : 0.003645;
      rise_capacitance : 0.003669;
      fall_capacitance : 0.003622;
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
            "0.4802, 0.5523, 0.7685", \
            "0.511, 0.5831, 0.7992", \
            "0.639, 0.7106, 0.9267" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.08202, 0.1389, 0.4108", \
            "0.08193, 0.1387, 0.4108", \
            "0.08077, 0.1377, 0.4106" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5467, 0.6124, 0.8083", \
            "0.581, 0.6466, 0.8425", \
            "0.7318, 0.7975, 0.9933" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.06335, 0.1167, 0.3232", \
            "0.06336, 0.1167, 0.3232", \
            "0.06336, 0.1167, 0.3232" \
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
            "0.485, 0.5571, 0.7732", \
            "0.5149, 0.587, 0.8032", \
            "0.6339, 0.7056, 0.9217" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.08201, 0.1389, 0.4108", \
            "0.08193, 0.1388, 0.4108", \
            "0.08097, 0.1379, 0.4107" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5543, 0.62, 0.8159", \
            "0.5891, 0.6547, 0.8506", \
            "0.7434, 0.809, 1.005" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0634, 0.1167, 0.3232", \
            "0.06341, 0.1167, 0.3232", \
            "0.06343, 0.1167, 0.3232" \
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
            "0.01616, 0.01616, 0.01616", \
            "0.01598, 0.01598, 0.01598", \
            "0.01623, 0.01623, 0.01623" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0221, 0.0221, 0.0221", \
            "0.02187, 0.02187, 0.02187", \
            "0.02221, 0.02221, 0.02221" \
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
            "0.2483, 0.2394, 0.2314", \
            "0.2477, 0.2388, 0.2309", \
            "0.2426, 0.234, 0.2263" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2352, 0.2295, 0.2261", \
            "0.235, 0.2294, 0.226", \
            "0.2392, 0.2336, 0.2301" \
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
            "0.0162, 0.0162, 0.0162", \
            "0.01606, 0.01606, 0.01606", \
            "0.01606, 0.01606, 0.01606" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02337, 0.02337, 0.02337", \
            "0.02325, 0.02325, 0.02325", \
            "0.02362, 0.02362, 0.02362" \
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
            "0.2483, 0.2394, 0.2314", \
            "0.2479, 0.2391, 0.2311", \
            "0.2435, 0.2349, 0.2272" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2355, 0.2298, 0.2264", \
            "0.2354, 0.2297, 0.2263", \
            "0.2389, 0.2333, 0.2298" \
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
