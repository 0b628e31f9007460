library (datasheet_case) {
  leakage_power_unit : "1nW";
  cell (sg13g2_nand2_1) {
    leakage_power () {
      value : 81.2456e-3;
    }
    leakage_power () {
      value : 0.0490589;
      when : "!A & !B";
    }
    leakage_power () {
      value : 0.0677793;
      when : "!A B";
    }
    leakage_power () {
      value : 0.043355;
      when : "A * !B";
    }
    leakage_power () {
      value : 0.164789;
      when : "A*B";
    }
  }
}
