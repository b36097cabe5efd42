/* ------------------------------------------------------------------------
   char_tables.lib  expected units and table form of the characteriser
   ------------------------------------------------------------------------
   Written for test_char.py.  The model behind it has cell_rise equal to
   10 x slew index + load index (both from 0), so every row is one input
   slew in ns and every column one load in pF, and rise_power equal to
   0.001 x (slew index + 1).  The test compares these lines, in order,
   with the writer's output and reads the values back by grid point. */
library (sg13dp_case_corner) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
        cell_rise (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0, 1, 2, 3, 4, 5, 6, 7, 8", \
            "10, 11, 12, 13, 14, 15, 16, 17, 18", \
            "20, 21, 22, 23, 24, 25, 26, 27, 28", \
            "30, 31, 32, 33, 34, 35, 36, 37, 38", \
            "40, 41, 42, 43, 44, 45, 46, 47, 48", \
            "50, 51, 52, 53, 54, 55, 56, 57, 58", \
            "60, 61, 62, 63, 64, 65, 66, 67, 68" \
          );
        }
        rise_power (energy_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
