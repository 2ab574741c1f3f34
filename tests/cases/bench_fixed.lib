/* tests/cases/bench_fixed.lib: a small Liberty made for the bench's
   reader and checker tests.  Units ps, fF and pW on purpose, so that the checker's unit
   conversion is exercised; values are simple formulas, not measurements.  A matching bench
   result (in ns, pF, pJ, nW) is tests/cases/bench_fixed_meas.json. */
library ("bench_fixed") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20 ; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_voltage : 1.80;
  // a line comment, and a string holding "//": "http://nowhere"
  comment : "see http://example.invalid/x";
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10.0000, 23.0506, 53.1329, 122.4745, 282.3108, 650.7428, 1500.0000");
    index_2 ("0.5000, 1.2000, 2.9000, 6.9000, 16.5000, 39.4000, 94.0000");
  }
  cell (ondivra__inv_1) {
    area : 3.1968;
    cell_leakage_power : 262.0;
    leakage_power () { when : "!A"; value : 0.28; }
    leakage_power () {
      when : "A";
      value : 523.7;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pin (A) {
      direction : input;
      capacitance : 2.996;
      rise_capacitance : 2.995;
      fall_capacitance : 2.997;
      related_power_pin : VPWR; related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 94.0;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("10.0000, 23.0506, 53.1329, 122.4745, 282.3108, 650.7428, 1500.0000");
          index_2 ("0.5000, 1.2000, 2.9000, 6.9000, 16.5000, 39.4000, 94.0000");
          values ( \
            "23.75000, 27.60000, 36.95000, 58.95000, 111.75000, 237.70000, 538.00000", \
            "25.05506, 28.90506, 38.25506, 60.25506, 113.05506, 239.00506, 539.30506", \
            "28.06329, 31.91329, 41.26329, 63.26329, 116.06329, 242.01329, 542.31329", \
            "34.99745, 38.84745, 48.19745, 70.19745, 122.99745, 248.94745, 549.24745", \
            "50.98108, 54.83108, 64.18108, 86.18108, 138.98108, 264.93108, 565.23108", \
            "87.82428, 91.67428, 101.02428, 123.02428, 175.82428, 301.77428, 602.07428", \
            "172.75000, 176.60000, 185.95000, 207.95000, 260.75000, 386.70000, 687.00000");
        }
        rise_transition ("delay_7x7") {
          index_1 ("10.0000, 23.0506, 53.1329, 122.4745, 282.3108, 650.7428, 1500.0000");
          index_2 ("0.5000, 1.2000, 2.9000, 6.9000, 16.5000, 39.4000, 94.0000");
          values ( \
            "23.10000, 28.84000, 42.78000, 75.58000, 154.30000, 342.08000, 789.80000", "24.40506, 30.14506, 44.08506, 76.88506, 155.60506, 343.38506, 791.10506", "27.41329, 33.15329, 47.09329, 79.89329, 158.61329, 346.39329, 794.11329", "34.34745, 40.08745, 54.02745, 86.82745, 165.54745, 353.32745, 801.04745", "50.33108, 56.07108, 70.01108, 102.81108, 181.53108, 369.31108, 817.03108", "87.17428, 92.91428, 106.85428, 139.65428, 218.37428, 406.15428, 853.87428", "172.10000, 177.84000, 191.78000, 224.58000, 303.30000, 491.08000, 938.80000");
        }
        cell_fall ("delay_7x7") {
          index_1 ("10.0000, 23.0506, 53.1329, 122.4745, 282.3108, 650.7428, 1500.0000");
          index_2 ("0.5000, 1.2000, 2.9000, 6.9000, 16.5000, 39.4000, 94.0000");
          values ( \
            "17.00000, 19.10000, 24.20000, 36.20000, 65.00000, 133.70000, 297.50000", \
            "17.65253, 19.75253, 24.85253, 36.85253, 65.65253, 134.35253, 298.15253", \
            "19.15665, 21.25664, 26.35664, 38.35664, 67.15664, 135.85664, 299.65665", \
            "22.62373, 24.72372, 29.82372, 41.82372, 70.62372, 139.32372, 303.12373", \
            "30.61554, 32.71554, 37.81554, 49.81554, 78.61554, 147.31554, 311.11554", \
            "49.03714, 51.13714, 56.23714, 68.23714, 97.03714, 165.73714, 329.53714", \
            "91.50000, 93.60000, 98.70000, 110.70000, 139.50000, 208.20000, 372.00000");
        }
        fall_transition ("delay_7x7") {
          index_1 ("10.0000, 23.0506, 53.1329, 122.4745, 282.3108, 650.7428, 1500.0000");
          index_2 ("0.5000, 1.2000, 2.9000, 6.9000, 16.5000, 39.4000, 94.0000");
          values ( \
            "12.00000, 14.80000, 21.60000, 37.60000, 76.00000, 167.60000, 386.00000", \
            "13.30506, 16.10506, 22.90506, 38.90506, 77.30506, 168.90506, 387.30506", \
            "16.31329, 19.11329, 25.91329, 41.91329, 80.31329, 171.91329, 390.31329", \
            "23.24745, 26.04745, 32.84745, 48.84745, 87.24745, 178.84745, 397.24745", \
            "39.23108, 42.03108, 48.83108, 64.83108, 103.23108, 194.83108, 413.23108", \
            "76.07428, 78.87428, 85.67428, 101.67428, 140.07428, 231.67428, 450.07428", \
            "161.00000, 163.80000, 170.60000, 186.60000, 225.00000, 316.60000, 535.00000");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          values ( \
            "9.91000, 11.04400, 13.79800, 20.27800, 35.83000, 72.92800, 161.38000", \
            "10.04051, 11.17451, 13.92851, 20.40851, 35.96051, 73.05851, 161.51051", \
            "10.34133, 11.47533, 14.22933, 20.70933, 36.26133, 73.35933, 161.81133", \
            "11.03474, 12.16874, 14.92274, 21.40274, 36.95475, 74.05274, 162.50475", \
            "12.63311, 13.76711, 16.52111, 23.00111, 38.55311, 75.65111, 164.10311", \
            "16.31743, 17.45143, 20.20543, 26.68543, 42.23743, 79.33543, 167.78743", \
            "24.81000, 25.94400, 28.69800, 35.17800, 50.73000, 87.82800, 176.28000");
        }
        fall_power ("energy_7x7") {
          values ( \
            "-2.71000, -3.84400, -6.59800, -13.07800, -28.63000, -65.72800, -154.18000", \
            "-2.57949, -3.71349, -6.46749, -12.94749, -28.49949, -65.59749, -154.04949", \
            "-2.27867, -3.41267, -6.16667, -12.64667, -28.19867, -65.29667, -153.74867", \
            "-1.58526, -2.71925, -5.47325, -11.95326, -27.50526, -64.60326, -153.05525", \
            "0.01311, -1.12089, -3.87489, -10.35489, -25.90689, -63.00489, -151.45689", \
            "3.69743, 2.56343, -0.19057, -6.67057, -22.22257, -59.32057, -147.77257", \
            "12.19000, 11.05600, 8.30200, 1.82200, -13.73000, -50.82800, -139.28000");
        }
      }
    }
  }
}
