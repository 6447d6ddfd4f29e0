/* ----------------------------------------------------------------------------
 * bound.lib  Leakage states either side of the 40% bound
 * ---------------------------------------------------------------------------- */
library ("bound") {
  leakage_power_unit : "1nW";
  cell ("bound_cell") {
    leakage_power () {
      when : "A&B";
      value : 1.401;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.399;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.599;
    }
    leakage_power () {
      when : "!A&!B";
      value : 0.601;
    }
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "A&B";
    }
  }
}
