library (datasheet_case) {
  leakage_power_unit : "1pW";
  cell (sg13g2_nand2_1) {
    leakage_power () {
      value : 49.0589;
      when : "!A&!B";
    }
    leakage_power () {
      value : 67.7793;
      when : "!A|B";
    }
    leakage_power () {
      value : 43.355;
      when : "A*!B";
    }
    leakage_power () {
      value : 164.789;
      when : "A*B";
    }
  }
}
