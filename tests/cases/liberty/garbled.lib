/* Liberty file cut off inside a cell group */
library ("chelm_tt_025C_1v80") {
  /* leakage runs: gmin 1e-15 */
  time_unit : "1ns";
  cell ("chelm_test__inv_1") {
    area : 3.7536;
    pin ("A") {
      direction : input;
