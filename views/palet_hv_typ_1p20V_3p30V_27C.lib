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
   palet_lsup_1: extracted (palet.extract, Magic RC)
   palet_lsup_4: extracted (palet.extract, Magic RC)
   palet_lsupen_1: extracted (palet.extract, Magic RC)
   palet_vddhtie: extracted (palet.extract, Magic RC)
 Not in this file (no layout source yet): palet_lsdn_1.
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
    cell_leakage_power : 2.125;
    leakage_power () {
      when : "!A&!EN";
      value : 1.029;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 2.753;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 1.918;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 2.8;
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
      capacitance : 0.007562;
      rise_capacitance : 0.007559;
      fall_capacitance : 0.007565;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_enable_pin : true;
      capacitance : 0.004655;
      rise_capacitance : 0.004652;
      fall_capacitance : 0.004657;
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
            "0.09851, 0.1526, 0.3707", \
            "0.1181, 0.1714, 0.3896", \
            "0.1564, 0.2127, 0.4309" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03423, 0.09932, 0.405", \
            "0.03454, 0.09941, 0.4051", \
            "0.04501, 0.1056, 0.4064" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1339, 0.1891, 0.371", \
            "0.1543, 0.209, 0.3909", \
            "0.2611, 0.3173, 0.5028" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03711, 0.08768, 0.3056", \
            "0.03715, 0.08781, 0.3056", \
            "0.04463, 0.09481, 0.3101" \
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
            "0.2311, 0.285, 0.5036", \
            "0.2566, 0.3104, 0.5291", \
            "0.3753, 0.429, 0.6474" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03757, 0.1012, 0.4057", \
            "0.03758, 0.1013, 0.4057", \
            "0.03811, 0.1015, 0.4057" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2314, 0.2864, 0.4683", \
            "0.2508, 0.3058, 0.4877", \
            "0.3042, 0.3593, 0.5413" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03753, 0.08798, 0.3057", \
            "0.03752, 0.08801, 0.3057", \
            "0.03852, 0.0888, 0.3059" \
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
            "0.03163, 0.03434, 0.03667", \
            "0.03222, 0.03401, 0.03653", \
            "0.06619, 0.06436, 0.06468" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1182, 0.1186, 0.1196", \
            "0.118, 0.1178, 0.119", \
            "0.1542, 0.1512, 0.1503" \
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
            "0.1571, 0.1575, 0.1595", \
            "0.1567, 0.157, 0.159", \
            "0.1806, 0.1805, 0.1822" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1324, 0.1324, 0.1335", \
            "0.1328, 0.1327, 0.1338", \
            "0.1552, 0.1546, 0.1555" \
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
      value : 1.573;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 2.052;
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
      capacitance : 0.006059;
      rise_capacitance : 0.006054;
      fall_capacitance : 0.006064;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_enable_pin : true;
      capacitance : 0.005935;
      rise_capacitance : 0.005945;
      fall_capacitance : 0.005924;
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
            "0.09888, 0.156, 0.3751", \
            "0.1157, 0.1719, 0.391", \
            "0.137, 0.1956, 0.4166" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03717, 0.1022, 0.4063", \
            "0.03755, 0.1025, 0.4063", \
            "0.04631, 0.1092, 0.4095" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1289, 0.1802, 0.3568", \
            "0.1528, 0.2036, 0.3802", \
            "0.278, 0.3319, 0.5098" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03431, 0.08163, 0.3017", \
            "0.0345, 0.08175, 0.3017", \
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
            "0.03724, 0.1022, 0.4063", \
            "0.03761, 0.1024, 0.4063", \
            "0.04728, 0.1103, 0.4082" \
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
            "0.03915, 0.08504, 0.3024", \
            "0.03916, 0.0851, 0.3024", \
            "0.04732, 0.09246, 0.3038" \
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
            "0.03986, 0.04194, 0.04419", \
            "0.04133, 0.04237, 0.04461", \
            "0.07302, 0.0707, 0.07048" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.09871, 0.09953, 0.1009", \
            "0.09719, 0.09753, 0.09903", \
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
            "0.04043, 0.04254, 0.04468", \
            "0.04018, 0.04143, 0.04364", \
            "0.07043, 0.06818, 0.06813" \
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
  cell (palet_lsup_1) {
    /* netlist: extracted */
    area : 94.35;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 36.15;
    leakage_power () {
      when : "!A";
      value : 23.89;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A";
      value : 3.2;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A";
      value : 42.83;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 2.388;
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
            "0.2784, 0.3486, 0.5643", \
            "0.3206, 0.3907, 0.6064", \
            "0.5647, 0.634, 0.8489" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.07767, 0.134, 0.4098", \
            "0.07739, 0.1337, 0.4098", \
            "0.07575, 0.1323, 0.4097" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5198, 0.5853, 0.7808", \
            "0.5431, 0.6085, 0.8038", \
            "0.6705, 0.7359, 0.931" \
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
            "-0.001184, -0.001184, -0.001183" \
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
            "0.2371, 0.2317, 0.2285", \
            "0.2291, 0.2234, 0.2202", \
            "0.2288, 0.2232, 0.2197" \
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
    cell_leakage_power : 39.24;
    leakage_power () {
      when : "!A";
      value : 23.87;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A";
      value : 7.238;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A";
      value : 42.82;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 4.538;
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
            "0.04288, 0.06047, 0.1311", \
            "0.04292, 0.06061, 0.1311", \
            "0.04298, 0.06056, 0.1311" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5513, 0.5726, 0.637", \
            "0.5756, 0.5969, 0.6613", \
            "0.7014, 0.7228, 0.7872" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04337, 0.06007, 0.1155", \
            "0.04322, 0.06006, 0.1154", \
            "0.04324, 0.05991, 0.1154" \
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
            "0.01839, 0.01839, 0.01839", \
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
            "0.439, 0.4245, 0.4103", \
            "0.4395, 0.4249, 0.4108", \
            "0.47, 0.4554, 0.4413" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.4665, 0.4532, 0.4333", \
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
    cell_leakage_power : 94.44;
    leakage_power () {
      when : "!A&!EN";
      value : 86.18;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A&!EN";
      value : 3.197;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 86.09;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A&EN";
      value : 3.197;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 83.96;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A&!EN";
      value : 3.197;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 109.5;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A&EN";
      value : 2.411;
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
            "0.4802, 0.5523, 0.7684", \
            "0.511, 0.583, 0.7992", \
            "0.639, 0.7106, 0.9267" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.08203, 0.1389, 0.4108", \
            "0.08192, 0.1387, 0.4108", \
            "0.08077, 0.1377, 0.4106" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5467, 0.6124, 0.8083", \
            "0.5809, 0.6466, 0.8424", \
            "0.7318, 0.7974, 0.9933" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.06335, 0.1167, 0.3232", \
            "0.06335, 0.1167, 0.3232", \
            "0.06335, 0.1167, 0.3232" \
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
            "0.4849, 0.5571, 0.7732", \
            "0.5149, 0.587, 0.8031", \
            "0.6339, 0.7055, 0.9216" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.08201, 0.1389, 0.4108", \
            "0.08194, 0.1388, 0.4108", \
            "0.08097, 0.1379, 0.4107" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5543, 0.6199, 0.8158", \
            "0.589, 0.6547, 0.8505", \
            "0.7434, 0.809, 1.005" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0634, 0.1167, 0.3232", \
            "0.06342, 0.1167, 0.3232", \
            "0.06342, 0.1167, 0.3232" \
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
            "0.2351, 0.2295, 0.2261", \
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
            "0.2479, 0.239, 0.2311", \
            "0.2435, 0.2349, 0.2271" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2354, 0.2298, 0.2264", \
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
