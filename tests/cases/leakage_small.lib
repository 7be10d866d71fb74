/* small Liberty for the leakage check's tests, written by the project */
library (small) {
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  cell (inv_a) {
    area : 1.0;
    leakage_power () {
      value : 82.5;
      when : "A&!Y";
    }
    leakage_power () {
      value : 43.5;
      when : "!A&Y";
    }
    pin (A) {
      direction : input;
    }
  }
  cell ("inv_b") {
    leakage_power () {
      value : "12";
      when : "A&!Y";
    }
  }
}
