/*
 palet_hv_fast_1p32V_3p60V_m40C: PALET double-height 3.3 V cells for IHP SG13G2, characterised with
 ngspice by palet.hvliberty (models mos_ff, VDD 1.32 V, VDDH 3.60 V, -40 C).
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
library (palet_hv_fast_1p32V_3p60V_m40C) {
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
  nom_voltage : 1.32;
  nom_temperature : -40;
  default_max_transition : 0.5;
  voltage_map (VDD, 1.32);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  operating_conditions (palet_hv_fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : palet_hv_fast_1p32V_3p60V_m40C;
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
    cell_leakage_power : 12.19;
    leakage_power () {
      when : "!A&!EN";
      value : 1.066;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 15.92;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 12.72;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 19.06;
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
      capacitance : 0.007902;
      rise_capacitance : 0.007905;
      fall_capacitance : 0.007898;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_enable_pin : true;
      capacitance : 0.004839;
      rise_capacitance : 0.004834;
      fall_capacitance : 0.004844;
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
            "0.07503, 0.1121, 0.2615", \
            "0.09153, 0.1279, 0.2771", \
            "0.1095, 0.1492, 0.2981" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02431, 0.06776, 0.2753", \
            "0.02522, 0.06811, 0.2753", \
            "0.03498, 0.07541, 0.2775" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.09433, 0.1351, 0.2738", \
            "0.1186, 0.1587, 0.2972", \
            "0.2248, 0.2668, 0.4072" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02712, 0.06482, 0.2311", \
            "0.02736, 0.06506, 0.2312", \
            "0.03617, 0.07281, 0.2356" \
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
            "0.1693, 0.2061, 0.3555", \
            "0.196, 0.2327, 0.3821", \
            "0.3086, 0.3452, 0.4942" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02697, 0.06935, 0.2758", \
            "0.02691, 0.0694, 0.2758", \
            "0.02754, 0.06974, 0.2758" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1688, 0.2094, 0.348", \
            "0.1857, 0.2262, 0.3648", \
            "0.2223, 0.2629, 0.4016" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02755, 0.06511, 0.2312", \
            "0.02752, 0.06517, 0.2312", \
            "0.02865, 0.06612, 0.2314" \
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
            "0.03784, 0.04038, 0.04347", \
            "0.04443, 0.04502, 0.04776", \
            "0.1257, 0.1205, 0.1175" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1458, 0.1454, 0.1462", \
            "0.1526, 0.151, 0.1515", \
            "0.236, 0.2297, 0.2253" \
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
            "0.1948, 0.194, 0.1957", \
            "0.198, 0.1973, 0.1989", \
            "0.2574, 0.2559, 0.2567" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1653, 0.1643, 0.1649", \
            "0.169, 0.168, 0.1686", \
            "0.2268, 0.2247, 0.2247" \
          );
        }
      }
    }
  }
  cell (palet_isolo_1) {
    /* netlist: extracted */
    area : 68.95;
    is_isolation_cell : true;
    cell_leakage_power : 10.34;
    leakage_power () {
      when : "!A&!EN";
      value : 9.528;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 9.552;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 9.544;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 12.73;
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
      capacitance : 0.006312;
      rise_capacitance : 0.006307;
      fall_capacitance : 0.006318;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      isolation_cell_enable_pin : true;
      capacitance : 0.006196;
      rise_capacitance : 0.0062;
      fall_capacitance : 0.006192;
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
            "0.07281, 0.112, 0.2622", \
            "0.08562, 0.1245, 0.2744", \
            "0.08574, 0.1265, 0.2777" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02613, 0.07007, 0.2764", \
            "0.02761, 0.07092, 0.2764", \
            "0.03583, 0.07783, 0.2806" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0922, 0.1303, 0.2657", \
            "0.1192, 0.1567, 0.292", \
            "0.243, 0.2838, 0.4193" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02514, 0.06056, 0.2287", \
            "0.02534, 0.06088, 0.2288", \
            "0.03552, 0.06983, 0.2308" \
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
            "0.0795, 0.1186, 0.2688", \
            "0.08481, 0.1237, 0.2737", \
            "0.06854, 0.1108, 0.2624" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02607, 0.07012, 0.2764", \
            "0.02727, 0.07077, 0.2764", \
            "0.03697, 0.07939, 0.2798" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1073, 0.1469, 0.2823", \
            "0.1351, 0.1744, 0.3098", \
            "0.2748, 0.3172, 0.4524" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02886, 0.06355, 0.2291", \
            "0.02912, 0.06365, 0.2291", \
            "0.03789, 0.07196, 0.2308" \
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
            "0.04891, 0.05071, 0.05347", \
            "0.05655, 0.05629, 0.05837", \
            "0.1304, 0.1248, 0.121" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1215, 0.1217, 0.123", \
            "0.1253, 0.1244, 0.1256", \
            "0.1987, 0.1925, 0.1884" \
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
            "0.04914, 0.05099, 0.05364", \
            "0.05398, 0.05403, 0.05622", \
            "0.1293, 0.1234, 0.1194" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1507, 0.1488, 0.1488", \
            "0.1551, 0.1527, 0.1525", \
            "0.2319, 0.2248, 0.2192" \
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
    cell_leakage_power : 63.37;
    leakage_power () {
      when : "!A";
      value : 78.53;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 48.22;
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
      capacitance : 0.006718;
      rise_capacitance : 0.006703;
      fall_capacitance : 0.006734;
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
            "0.03683, 0.06259, 0.1682", \
            "0.02814, 0.05713, 0.1657", \
            "-0.1035, -0.07178, 0.03763" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01346, 0.04668, 0.2006", \
            "0.01663, 0.05084, 0.2013", \
            "0.02399, 0.05351, 0.2051" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.1527, 0.1903, 0.3032", \
            "0.1934, 0.2309, 0.3435", \
            "0.475, 0.5123, 0.6249" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02838, 0.05933, 0.1993", \
            "0.02836, 0.05937, 0.1993", \
            "0.02827, 0.05946, 0.1993" \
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
            "-0.009257, -0.008835, -0.008841", \
            "-0.01004, -0.009707, -0.009543", \
            "-0.01067, -0.01061, -0.01043" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02499, 0.02513, 0.02545", \
            "0.02378, 0.0239, 0.02416", \
            "0.02327, 0.02335, 0.02358" \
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
    cell_leakage_power : 42.67;
    leakage_power () {
      when : "!A";
      value : 46.69;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A";
      value : 12.8;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A";
      value : 22.44;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 3.403;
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
      capacitance : 0.01345;
      rise_capacitance : 0.01344;
      fall_capacitance : 0.01345;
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
            "0.14, 0.1819, 0.3294", \
            "0.1804, 0.2222, 0.3696", \
            "0.4105, 0.4508, 0.5946" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04217, 0.08039, 0.2777", \
            "0.04199, 0.08028, 0.2777", \
            "0.04415, 0.08071, 0.2776" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.3091, 0.3561, 0.5018", \
            "0.3341, 0.381, 0.5265", \
            "0.4257, 0.4726, 0.618" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04551, 0.08417, 0.2411", \
            "0.04551, 0.08414, 0.2411", \
            "0.04573, 0.08442, 0.2412" \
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
            "-0.001681, -0.001681, -0.00168", \
            "-0.001803, -0.001803, -0.001803", \
            "-0.0002876, -0.0002895, -0.0002896" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02301, 0.02301, 0.02301", \
            "0.0232, 0.0232, 0.0232", \
            "0.02527, 0.02527, 0.02527" \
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
            "0.2433, 0.2368, 0.2335", \
            "0.2482, 0.2417, 0.2382", \
            "0.3256, 0.3172, 0.3079" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2709, 0.2629, 0.2574", \
            "0.2615, 0.2533, 0.2476", \
            "0.2689, 0.2605, 0.2544" \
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
    cell_leakage_power : 61.74;
    leakage_power () {
      when : "!A";
      value : 46.71;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A";
      value : 41.37;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A";
      value : 22.46;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 12.95;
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
      capacitance : 0.01345;
      rise_capacitance : 0.01343;
      fall_capacitance : 0.01346;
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
            "0.3638, 0.3788, 0.4248", \
            "0.4057, 0.4207, 0.4668", \
            "0.6221, 0.6371, 0.6832" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03283, 0.04428, 0.0915", \
            "0.03274, 0.04439, 0.09149", \
            "0.03283, 0.04428, 0.09153" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.3109, 0.3262, 0.3733", \
            "0.3397, 0.355, 0.4021", \
            "0.4305, 0.4458, 0.4929" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03201, 0.04412, 0.08526", \
            "0.03188, 0.04417, 0.08523", \
            "0.0319, 0.04408, 0.08517" \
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
            "-0.00189, -0.00189, -0.001889", \
            "-0.002012, -0.002013, -0.002015", \
            "-0.0005003, -0.0005003, -0.0005003" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02325, 0.02325, 0.02325", \
            "0.02343, 0.02343, 0.02343", \
            "0.0255, 0.0255, 0.0255" \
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
            "0.5497, 0.5273, 0.4999", \
            "0.5573, 0.5347, 0.5077", \
            "0.6284, 0.6058, 0.5787" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.5484, 0.5303, 0.5018", \
            "0.5391, 0.5211, 0.4927", \
            "0.5414, 0.5233, 0.495" \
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
    cell_leakage_power : 138.9;
    leakage_power () {
      when : "!A&!EN";
      value : 166.9;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A&!EN";
      value : 12.79;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "!A&EN";
      value : 127.7;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "!A&EN";
      value : 12.8;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&!EN";
      value : 126.1;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A&!EN";
      value : 12.79;
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      when : "A&EN";
      value : 93.33;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A&EN";
      value : 3.335;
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
      capacitance : 0.003801;
      rise_capacitance : 0.003801;
      fall_capacitance : 0.003801;
      max_transition : 0.5;
    }
    pin (EN) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      level_shifter_enable_pin : true;
      input_voltage_range (1.08, 1.32);
      capacitance : 0.003811;
      rise_capacitance : 0.003837;
      fall_capacitance : 0.003785;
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
            "0.2718, 0.3149, 0.4621", \
            "0.3013, 0.3444, 0.4916", \
            "0.4018, 0.4447, 0.5919" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04509, 0.08318, 0.2781", \
            "0.04501, 0.0831, 0.278", \
            "0.04453, 0.08276, 0.278" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.3226, 0.3696, 0.5154", \
            "0.355, 0.402, 0.5478", \
            "0.4696, 0.5166, 0.6625" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04599, 0.08492, 0.2417", \
            "0.04609, 0.08486, 0.2417", \
            "0.04598, 0.08493, 0.2417" \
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
            "0.2751, 0.3183, 0.4655", \
            "0.3011, 0.3442, 0.4914", \
            "0.3894, 0.4323, 0.5795" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04493, 0.08315, 0.2781", \
            "0.045, 0.0831, 0.278", \
            "0.04454, 0.08272, 0.278" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.3275, 0.3745, 0.5203", \
            "0.3603, 0.4073, 0.5532", \
            "0.4797, 0.5268, 0.6726" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.04598, 0.08492, 0.2417", \
            "0.04607, 0.08488, 0.2417", \
            "0.04598, 0.08492, 0.2417" \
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
            "0.02047, 0.02047, 0.02047", \
            "0.02035, 0.02035, 0.02035", \
            "0.02215, 0.02215, 0.02215" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02789, 0.02789, 0.02789", \
            "0.02778, 0.02778, 0.02778", \
            "0.03005, 0.03005, 0.03005" \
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
            "0.2622, 0.2546, 0.2495", \
            "0.2615, 0.254, 0.2489", \
            "0.2576, 0.2502, 0.2453" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2664, 0.2581, 0.2521", \
            "0.2664, 0.2582, 0.2521", \
            "0.2794, 0.2712, 0.2651" \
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
            "0.02052, 0.02052, 0.02052", \
            "0.02037, 0.02037, 0.02037", \
            "0.02156, 0.02155, 0.02155" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02955, 0.02955, 0.02955", \
            "0.02956, 0.02956, 0.02956", \
            "0.03188, 0.03188, 0.03188" \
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
            "0.2622, 0.2546, 0.2495", \
            "0.2617, 0.2542, 0.2491", \
            "0.2583, 0.2508, 0.2459" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.2667, 0.2585, 0.2525", \
            "0.2668, 0.2585, 0.2525", \
            "0.2787, 0.2705, 0.2644" \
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
